# ----------------------------------------------------------------------
# timing.py   CPU time of one bands transient in each form
# ----------------------------------------------------------------------

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from spicelib import RawRead

from chrtile.benches.bands import MIN_CYCLES, BandsError, Windows, frequency, trace, windows
from chrtile.netlist import ROOT

CODE  = 15
FULL_CYCLES = 20        # settled cycles a window of the full form, at least
STEP  = 0.5e-12
BANDS = ROOT / "benches" / "bands.sp"


class TimingError(ValueError):
    pass


@dataclass(frozen=True)
class Form:
    name:   str
    cell:   str        # vco_core ("rc") or vco_core_c ("c")
    windows: Windows   # VTUNE step, counting windows and end of the transient
    klu:    bool
    magic:  bool       # vco_core_c as Magic extracted it, not the merged netlist
    cycles: int = FULL_CYCLES


# The first five are the full bands transient of 3.2 ns; "ci" is the form that the
# bands bench runs in sign-off.
FULL = Windows(step=1.6e-9, settle=0.75e-9, retune=0.75e-9, stop=3.2e-9)
FORMS = (
    Form("rc",       "vco_core",   FULL, False, False),
    Form("rc_klu",   "vco_core",   FULL, True,  False),
    Form("c",        "vco_core_c", FULL, False, True),
    Form("c_klu",    "vco_core_c", FULL, True,  True),
    Form("c_merged", "vco_core_c", FULL, True,  False),
)
MAGIC = ROOT / "build" / "extracted" / "vco_core_c.spice"


def ci_form(deck_text: str) -> Form:
    """The bands bench's own windows, on vco_core_c with KLU."""
    try:
        counted = windows(deck_text)
    except BandsError as error:
        raise TimingError(f"{BANDS}: {error}") from None
    return Form("ci", "vco_core_c", counted, True, False, MIN_CYCLES)


def circuit(deck_text: str, form: Form, code: int = CODE) -> str:
    """The bands deck's circuit for one code, less its title and control block."""
    body = deck_text.split("\n", 1)[1]
    body = re.split(r"(?im)^\s*\.control\b", body)[0]
    instance = re.compile(r"(?im)^(xdut\s.*\s)(vco_core_c|vco_core)\s*$")
    if not instance.search(body):
        raise TimingError(f"{BANDS} has no xdut instance of vco_core or vco_core_c")
    body = instance.sub(lambda match: match[1] + form.cell, body)
    body = re.sub(r"(?im)^\s*\.param\s+tvtune\s*=.*$", f".param tvtune = {form.windows.step * 1e9:g}n", body)
    body = re.sub(r"(?im)^\s*\.param\s+code\s*=.*$", f".param code = {code}", body)
    return body


def header(text: str, klu: bool) -> str:
    """The sign-off header with KLU set or taken out."""
    lines = []
    for line in text.splitlines():
        if re.match(r"(?i)^\s*\.options?\b", line):
            line = re.sub(r"(?i)\s+klu\b", "", line)
        lines.append(line)
    if klu:
        lines.append(".option klu")
    return "\n".join(lines) + "\n"


def run(folder: Path, form: Form, header_text: str, netlist: Path, deck_text: str, code: int = CODE):
    """Runs one form; returns (CPU seconds, wall seconds, f at VTUNE 0 V, f at 1.2 V)."""
    folder.mkdir(parents=True, exist_ok=True)
    if form.magic:
        if not MAGIC.is_file() or not MAGIC.read_text(errors="replace").startswith("* vco_core_c, extracted by Magic"):
            raise TimingError(f"{MAGIC} is not Magic's extraction of vco_core_c; run make merged")
        netlist = MAGIC
    stop = form.windows.stop
    deck = folder / "timing.sp"
    deck.write_text(f"timing {form.name}  one bands transient of code {code}\n"
                    f"{header(header_text, form.klu)}"
                    f'.include "{netlist}"\n'
                    f"{circuit(deck_text, form, code)}\n"
                    ".control\n"
                    f"tran {STEP:g} {stop:g} 0 {STEP:g}\n"
                    "write wave.raw v(outp) v(outn)\n"
                    ".endc\n.end\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    wall = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "timing.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / "wave.raw").is_file():
        raise TimingError(f"ngspice failed on form {form.name}; see {folder / 'timing.log'}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    wave = folder / "wave.raw"
    try:
        raw = RawRead(str(wave), verbose=False)
        seconds = abs(trace(raw, "time", wave))
        outp, outn = trace(raw, "v(outp)", wave), trace(raw, "v(outn)", wave)
    except BandsError as error:
        raise TimingError(f"form {form.name}: {error}") from None
    except Exception as error:
        raise TimingError(f"form {form.name}: cannot read {wave}: {error}") from None
    if len(outp) != len(seconds) or len(outn) != len(seconds):
        raise TimingError(f"form {form.name}: the traces of {wave} differ in length")
    differential = outp - outn
    found = []
    for vtune, start, end in form.windows.spans(stop):
        try:
            value, cycles, _ = frequency(seconds, differential, start, end, f"code {code}, VTUNE {vtune}")
        except BandsError as error:
            raise TimingError(f"form {form.name}: {error}") from None
        if cycles < form.cycles:
            raise TimingError(f"form {form.name}, code {code}: {cycles} cycles between {start:.3g} and {end:.3g} s, "
                              f"fewer than {form.cycles}")
        found.append(value)
    return cpu, wall, found[0], found[1]


def command_inputs(program: str):
    """Run folder, netlist, header text and bands deck of a sign-off command, or None when unset."""
    needed = ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print(f"{program}: {', '.join(missing)} not set; run it through signoff sim", file=sys.stderr)
        return None
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_HEADER"]).read_text(), BANDS.read_text())


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m chrtile.benches.timing")
    parser.add_argument("--forms", default="rc,rc_klu,c,c_klu,c_merged,ci", help="forms to time, by name")
    args = parser.parse_args(argv)
    inputs = command_inputs("timing")
    if inputs is None:
        return 2
    folder, netlist, header_text, deck_text = inputs
    try:
        forms = {form.name: form for form in (*FORMS, ci_form(deck_text))}
        chosen = args.forms.split(",")
        unknown = [name for name in chosen if name not in forms]
        if unknown:
            raise TimingError(f"no form {', '.join(unknown)}; forms: {', '.join(forms)}")
        for name in chosen:
            form = forms[name]
            cpu, wall, low, high = run(folder / name, form, header_text, netlist, deck_text)
            print(f"timing {name}: {form.cell}, {form.windows.stop * 1e9:.2f} ns, klu {'on' if form.klu else 'off'}")
            print(f"timing_{name}_cpu_s = {cpu:.2f}")
            print(f"timing_{name}_wall_s = {wall:.2f}")
            print(f"timing_{name}_f_vtune_0_ghz = {low / 1e9:.6f}")
            print(f"timing_{name}_f_vtune_1v2_ghz = {high / 1e9:.6f}")
    except TimingError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
