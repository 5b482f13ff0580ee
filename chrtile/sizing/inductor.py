# ----------------------------------------------------------------------
# inductor.py   series inductance and Q of the lumped tank inductor
# ----------------------------------------------------------------------

import math
import re
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

from chrtile.netlist import logical_lines
from chrtile.spice import run_ngspice

ROOT      = Path(__file__).resolve().parents[2]
MODEL     = ROOT / "models" / "tank_inductor.spice"
CELL      = "tank_inductor"
PORTS     = ("P", "N", "CT", "VSS")
FREQUENCY = 30e9

# ngspice scale letters, longest first so that "meg" and "mil" are not read as "m"
SCALE  = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
          ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$")
FIGURE = re.compile(r"^\s*(tank_re_z|tank_im_z|tank_f)\s*=\s*(\S+)\s*$", re.MULTILINE)


class InductorError(ValueError):
    pass


@dataclass
class Measurement:
    frequency:  float   # Hz
    l_ph:       float   # series inductance P to N, end shunts removed
    q:          float   # Im(Z) / Re(Z) of the series branch
    apparent_l_ph: float   # Im(Z) / omega of P to N with the shunts left in
    apparent_q:    float   # Im(Z) / Re(Z) of P to N with the shunts left in
    cp:         float   # F, as read from the model
    cn:         float   # F, as read from the model


# ----------------------------------------------------------------------
# Model file
# ----------------------------------------------------------------------

def spice_number(text: str) -> float:
    """A SPICE value such as 9.17f, 99p, 0.622 or 1meg; units after the scale are ignored."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise InductorError(f"{text!r} is not a SPICE number")
    value, suffix = float(match[1]), match[2]
    # as in ngspice, letters after the scale, or without one, are a unit ("fF", "ohm")
    for letter, scale in SCALE:
        if suffix.startswith(letter):
            value *= scale
            break
    if not math.isfinite(value):
        raise InductorError(f"{text!r} is not finite")
    return value


def read_model(path=MODEL) -> tuple[list[str], dict[str, tuple[list[str], float]]]:
    """Ports of tank_inductor and its CP and CN lines as (nodes, farad)."""
    path = Path(path)
    if not path.is_file():
        raise InductorError(f"no inductor model {path}")

    ports, body, inside = None, [], False
    for _, line in logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == CELL:
            if ports is not None:
                raise InductorError(f"{path} defines {CELL} twice")
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append(words)
    if ports is None:
        raise InductorError(f"{path} holds no subcircuit {CELL}")
    if inside:
        raise InductorError(f"{path}: {CELL} has no .ends")
    if [port.upper() for port in ports] != list(PORTS):
        raise InductorError(f"{path}: {CELL} has ports {' '.join(ports)}, not {' '.join(PORTS)}")

    ends = {"CP": "P", "CN": "N"}
    shunts = {}
    for words in body:
        name = words[0].upper()
        if name not in ends:
            continue
        if name in shunts:
            raise InductorError(f"{path}: {CELL} has two {name} lines")
        if len(words) < 4:
            raise InductorError(f"{path}: {name} line {' '.join(words)!r} has no value")
        nodes = [word.upper() for word in words[1:3]]
        if sorted(nodes) != sorted([ends[name], "VSS"]):
            raise InductorError(f"{path}: {name} joins {' '.join(words[1:3])}, not {ends[name]} and VSS")
        try:
            value = spice_number(words[3])
        except InductorError as error:
            raise InductorError(f"{path}: {name} value cannot be read: {error}") from None
        if value < 0:
            raise InductorError(f"{path}: {name} is {words[3]}, negative")
        shunts[name] = (words[1:3], value)
    for name in ends:
        if name not in shunts:
            raise InductorError(f"{path}: {CELL} has no {name} line, so its end shunt cannot be removed")
    return ports, shunts


# ----------------------------------------------------------------------
# Differential .ac run
# ----------------------------------------------------------------------

def _deck(model_name: str, frequency: float) -> str:
    # P and N are driven by +-0.5 V about MID, which is held at 0 V dc, so
    # the drive is purely differential. VSS is ground; CT is left to the
    # model (its arms give it a dc path), so it finds its own virtual ground.
    return "\n".join([
        "* tank inductor differential impedance",
        f".include {model_name}",
        f"xl   p n ct 0 {CELL}",
        "vmid mid 0 dc 0",
        "vp   p mid dc 0 ac 0.5",
        "vn   n mid dc 0 ac -0.5",
        ".control",
        "set numdgt=12",
        f"ac lin 1 {frequency:.12g} {frequency:.12g}",
        "let id = (i(vn) - i(vp)) / 2",
        "let zd = (v(p) - v(n)) / id",
        "let tank_re_z = real(zd)",
        "let tank_im_z = imag(zd)",
        "let tank_f = real(frequency)",
        "print tank_re_z tank_im_z tank_f",
        ".endc",
        ".end",
    ]) + "\n"


def _run(path: Path, folder: Path, frequency: float) -> tuple[complex, float]:
    model_name = "tank_inductor_model.spice"
    shutil.copyfile(path, folder / model_name)
    code, text = run_ngspice(folder, _deck(model_name, frequency), "tank_inductor.sp")
    if code != 0:
        raise InductorError(f"ngspice failed on the inductor model {path} (exit {code}):\n{text}")
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise InductorError(f"ngspice printed {name} twice for {path}:\n{text}")
        try:
            found[name] = float(value)
        except ValueError:
            raise InductorError(f"ngspice printed {name} = {value!r} for {path}") from None
    missing = [name for name in ("tank_re_z", "tank_im_z", "tank_f") if name not in found]
    if missing:
        raise InductorError(f"ngspice printed no {', '.join(missing)} for {path}:\n{text}")
    if not all(math.isfinite(value) for value in found.values()):
        raise InductorError(f"ngspice printed a non-finite impedance for {path}: {found}")
    if not math.isclose(found["tank_f"], frequency, rel_tol=1e-9):
        raise InductorError(f"ngspice ran at {found['tank_f']} Hz, not {frequency} Hz")
    return complex(found["tank_re_z"], found["tank_im_z"]), found["tank_f"]


def _figures(z: complex, omega: float, what: str, path) -> tuple[float, float]:
    if not (z.real > 0 and z.imag > 0):
        raise InductorError(f"{path}: {what} impedance {z:.6g} ohm is not a lossy inductance")
    return z.imag / omega * 1e12, z.imag / z.real


def measure(path=MODEL, frequency: float = FREQUENCY, folder=None) -> Measurement:
    """Series L (pH) and Q of tank_inductor P to N at frequency, and the apparent L and Q."""
    if not (isinstance(frequency, (int, float)) and math.isfinite(frequency) and frequency > 0):
        raise InductorError(f"frequency {frequency!r} must be positive and finite")
    path = Path(path)
    _, shunts = read_model(path)
    cp, cn = shunts["CP"][1], shunts["CN"][1]

    if folder is None:
        with tempfile.TemporaryDirectory(prefix="tank_inductor_") as scratch:
            z, ran = _run(path, Path(scratch), frequency)
    else:
        z, ran = _run(path, Path(folder), frequency)

    # Under the antisymmetric drive each end sits at +-Vd/2, so CP and CN
    # draw jw CP Vd/2 and jw CN Vd/2, and the differential current
    # (Ip - In)/2 carries jw (CP + CN)/4 Vd of them (CP*CN/(CP+CN) when equal).
    omega = 2 * math.pi * ran
    if z == 0:
        raise InductorError(f"{path}: zero differential impedance")
    y_series = 1 / z - 1j * omega * (cp + cn) / 4
    if y_series == 0:
        raise InductorError(f"{path}: the end shunts account for the whole admittance")
    l_ph, q = _figures(1 / y_series, omega, "series", path)
    apparent_l_ph, apparent_q = _figures(z, omega, "apparent", path)
    return Measurement(ran, l_ph, q, apparent_l_ph, apparent_q, cp, cn)


def series_inductance(path=MODEL, frequency: float = FREQUENCY, folder=None) -> tuple[float, float]:
    """(L in pH, Q) of the series branch P to N, the end shunt capacitors removed."""
    found = measure(path, frequency, folder)
    return found.l_ph, found.q


def apparent_inductance(path=MODEL, frequency: float = FREQUENCY, folder=None) -> tuple[float, float]:
    """(L in pH, Q) seen between P and N with the end shunt capacitors left in."""
    found = measure(path, frequency, folder)
    return found.apparent_l_ph, found.apparent_q
