# ----------------------------------------------------------------------
# merge.py   identical fingers of an extracted netlist merged by m
# ----------------------------------------------------------------------

import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVES = {"cap_cmim": 2, "rppd": 3}          # model -> terminal count
SIZE = re.compile(r"^(\w+)=(\S+)$")


class MergeError(ValueError):
    pass


@dataclass
class Merged:
    text:      str
    devices:   int          # device cards read
    instances: int          # device cards written
    dropped:   int          # devices with every terminal on one net
    capacitors: int


def _card(words, number):
    nets = [word for word in words[1:] if "=" not in word]
    sizes = {}
    for word in words[1:]:
        if "=" in word:
            match = SIZE.match(word)
            if not match:
                raise MergeError(f"line {number}: cannot read {word!r}")
            sizes[match[1].lower()] = match[2]
    if not nets:
        raise MergeError(f"line {number}: {words[0]} has no model")
    return nets[:-1], nets[-1], sizes


def _key(model, nets, sizes, number):
    """Identity of a device: model, nets and geometry, with drain and source in a fixed order."""
    if "m" in sizes:
        raise MergeError(f"line {number}: the extraction already has m on {model}")
    if model in MOS:
        if len(nets) != 4:
            raise MergeError(f"line {number}: {model} has {len(nets)} terminals, not 4")
        missing = [name for name in ("w", "l", "ad", "as", "pd", "ps") if name not in sizes]
        if missing:
            raise MergeError(f"line {number}: {model} has no {', '.join(missing)}")
        drain, gate, source, bulk = nets
        ends = sorted([(drain, sizes["ad"], sizes["pd"]), (source, sizes["as"], sizes["ps"])])
        rest = tuple(sorted((name, value) for name, value in sizes.items() if name not in ("ad", "as", "pd", "ps")))
        return (model, gate, bulk, *ends, rest)
    if model in PASSIVES:
        if len(nets) != PASSIVES[model]:
            raise MergeError(f"line {number}: {model} has {len(nets)} terminals, not {PASSIVES[model]}")
        if "w" not in sizes or "l" not in sizes:
            raise MergeError(f"line {number}: {model} has no w or l")
        return (model, tuple(nets), tuple(sorted(sizes.items())))
    raise MergeError(f"line {number}: no merge rule for model {model}")


def _written(name, model, nets, sizes, count):
    words = [name, *nets, model, *(f"{key}={value}" for key, value in sizes.items())]
    if count > 1:
        words.append(f"m={count}")
    return " ".join(words)


def merge(text: str, cell: str) -> Merged:
    """The one flat subcircuit `cell` with identical devices merged by m and dead devices dropped."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{re.escape(cell)}\s", line)]
    if len(starts) != 1:
        raise MergeError(f"the netlist holds {len(starts)} .subckt {cell}, not one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if re.match(r"(?i)^\.ends\b", lines[index])]
    if not ends:
        raise MergeError(f".subckt {cell} has no .ends")
    end = ends[0]

    groups, order, kept, dropped, devices, capacitors = Counter(), {}, [], 0, 0, 0
    for index in range(start + 1, end):
        number, line = index + 1, lines[index].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise MergeError(f"line {number}: continuation lines are not read")
        words = line.split()
        letter = words[0][0].upper()
        if letter == "X":
            devices += 1
            nets, model, sizes = _card(words, number)
            if len(set(nets)) == 1:
                dropped += 1
                continue
            key = _key(model, nets, sizes, number)
            groups[key] += 1
            order.setdefault(key, (words[0], model, nets, sizes))
        elif letter in "CR":
            if len(words) != 4:
                raise MergeError(f"line {number}: {words[0]} is not NAME A B VALUE")
            try:
                float(words[3])
            except ValueError:
                raise MergeError(f"line {number}: {words[0]} has value {words[3]!r}") from None
            capacitors += letter == "C"
            kept.append(line)
        else:
            raise MergeError(f"line {number}: cannot read {words[0]!r} inside {cell}")
    if not groups:
        raise MergeError(f".subckt {cell} holds no device")

    cards = [_written(*order[key], count) for key, count in groups.items()]
    body = [f"* {cell}, Magic's extraction with identical devices merged by m (chrtile.merge)",
            *(line for line in lines[:start] if not line.startswith("*")), lines[start], *cards, *kept, *lines[end:]]
    return Merged("\n".join(body) + "\n", devices, len(cards), dropped, capacitors)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m chrtile.merge",
                                     description="Merge identical devices of a flat extracted netlist by m.")
    parser.add_argument("netlist", help="Magic's flat extraction, as `signoff extract` writes it")
    parser.add_argument("--cell", required=True)
    parser.add_argument("-o", "--out", required=True)
    args = parser.parse_args(argv)

    source = Path(args.netlist)
    if not source.is_file():
        print(f"merge: no netlist {source}", file=sys.stderr)
        return 1
    try:
        found = merge(source.read_text(errors="replace"), args.cell)
    except MergeError as error:
        print(f"merge: {source}: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(found.text)
    print(f"merge: {args.cell}: {found.devices} devices, {found.dropped} with every terminal on one net dropped, "
          f"{found.instances} instances written, {found.capacitors} capacitors kept; wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
