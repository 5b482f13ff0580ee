# ----------------------------------------------------------------------
# merge.py   parallel fingers of an extracted netlist merged by m
# ----------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVES = {"cap_cmim": 2, "rppd": 3}          # model -> terminal count
SIZE = re.compile(r"^(\w+)=(\S+)$")
NUMBER = re.compile(r"^([0-9.]+(?:[eE][+-]?[0-9]+)?)(f|p|n|u|m)?$")
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
JUNCTION = ("ad", "pd", "as", "ps")


class MergeError(ValueError):
    pass


@dataclass
class Merged:
    text:      str
    devices:   int          # device cards read
    instances: int          # device cards written
    dropped:   int          # devices with every terminal on one net
    capacitors: int
    summed:    int = 0      # written cards whose fingers differ in junction geometry


@dataclass
class Group:
    first:  tuple                               # name, model, nets, sizes of the first finger
    count:  int = 0
    ends:   dict = field(default_factory=dict)  # channel net -> [area, perimeter] summed
    shapes: set = field(default_factory=set)    # junction geometry of each finger, by net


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


def _value(text, name, number):
    match = NUMBER.match(text.lower())
    if not match:
        raise MergeError(f"line {number}: {name}={text} is not a number")
    return float(match[1]) * SCALE[match[2]]


def _key(model, nets, sizes, number):
    """Identity of a device: model, gate, bulk, channel nets and channel size.

    Fingers of a MOS device on the same nets merge whatever their junction
    geometry, which is summed on each channel net (see _write)."""
    if "m" in sizes:
        raise MergeError(f"line {number}: the extraction already has m on {model}")
    if model in MOS:
        if len(nets) != 4:
            raise MergeError(f"line {number}: {model} has {len(nets)} terminals, not 4")
        missing = [name for name in ("w", "l", *JUNCTION) if name not in sizes]
        if missing:
            raise MergeError(f"line {number}: {model} has no {', '.join(missing)}")
        drain, gate, source, bulk = nets
        rest = tuple(sorted((name, value) for name, value in sizes.items() if name not in JUNCTION))
        return (model, gate, bulk, tuple(sorted((drain, source))), rest)
    if model in PASSIVES:
        if len(nets) != PASSIVES[model]:
            raise MergeError(f"line {number}: {model} has {len(nets)} terminals, not {PASSIVES[model]}")
        if "w" not in sizes or "l" not in sizes:
            raise MergeError(f"line {number}: {model} has no w or l")
        return (model, tuple(nets), tuple(sorted(sizes.items())))
    raise MergeError(f"line {number}: no merge rule for model {model}")


def _add(group, model, nets, sizes, number):
    group.count += 1
    if model not in MOS:
        return
    drain, _, source, _ = nets
    shape = []
    for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
        values = (_value(sizes[area], area, number), _value(sizes[perimeter], perimeter, number))
        summed = group.ends.setdefault(net, [0.0, 0.0])
        summed[0] += values[0]
        summed[1] += values[1]
        shape.append((net, sizes[area], sizes[perimeter]))
    group.shapes.add(tuple(sorted(shape)))


def _write(group):
    """One card for a group; fingers of unequal junction geometry get the mean area and
    perimeter of each channel net, so every net keeps its summed junction."""
    name, model, nets, sizes = group.first
    sizes = dict(sizes)
    summed = model in MOS and len(group.shapes) > 1
    if summed:
        drain, _, source, _ = nets
        if drain == source:
            area, perimeter = (total / (2 * group.count) for total in group.ends[drain])
            sizes.update(ad=f"{area:.10g}", pd=f"{perimeter:.10g}", **{"as": f"{area:.10g}"}, ps=f"{perimeter:.10g}")
        else:
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                total_area, total_perimeter = group.ends[net]
                sizes[area] = f"{total_area / group.count:.10g}"
                sizes[perimeter] = f"{total_perimeter / group.count:.10g}"
    words = [name, *nets, model, *(f"{key}={value}" for key, value in sizes.items())]
    if group.count > 1:
        words.append(f"m={group.count}")
    return " ".join(words), summed


def merge(text: str, cell: str) -> Merged:
    """The one flat subcircuit `cell` with parallel fingers merged by m and dead devices dropped."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{re.escape(cell)}\s", line)]
    if len(starts) != 1:
        raise MergeError(f"the netlist holds {len(starts)} .subckt {cell}, not one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if re.match(r"(?i)^\.ends\b", lines[index])]
    if not ends:
        raise MergeError(f".subckt {cell} has no .ends")
    end = ends[0]

    groups, kept, dropped, devices, capacitors = {}, [], 0, 0, 0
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
            group = groups.setdefault(key, Group((words[0], model, nets, sizes)))
            _add(group, model, nets, sizes, number)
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

    written = [_write(group) for group in groups.values()]
    cards = [card for card, _ in written]
    body = [f"* {cell}, Magic's extraction with parallel fingers merged by m (chrtile.merge)",
            *(line for line in lines[:start] if not line.startswith("*")), lines[start], *cards, *kept, *lines[end:]]
    return Merged("\n".join(body) + "\n", devices, len(cards), dropped, capacitors,
                  sum(summed for _, summed in written))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m chrtile.merge",
                                     description="Merge parallel fingers of a flat extracted netlist by m.")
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
          f"{found.instances} instances written ({found.summed} with summed junctions), "
          f"{found.capacitors} capacitors kept; wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
