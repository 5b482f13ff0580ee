# ----------------------------------------------------------------------
# band_map.py   band map picture and band table of the VCO core
# ----------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import klayout.lay as lay

from chrtile.benches import finite, least
from chrtile.benches.bands import CODES, falls, overlaps
from chrtile.views.floorplan import FloorplanError, stamp

SPEC      = Path("build/signoff/vco_core/spec")
PNG       = Path("doc/vco_core_band_map.png")
CSV       = Path("views/vco_core_bands.csv")
CORNERS   = ("slow", "typical", "fast")
SAMPLES   = 30
TOLERANCE = 1e-6            # relative, printed least figures against the codes
FLOOR     = 1.0             # MHz, least figure the tolerance is taken of, for overlaps near zero
COMMAND   = "python3 -m chrtile.views.band_map"

# Lines that start with a name below must match in full.
NAMES  = re.compile(r"^(f_code_|least_step_mhz\b|least_overlap_mhz\b)")
CODE   = re.compile(r"^f_code_(\d+)_vtune_(0|1v2)_ghz\s*=\s*(\S+)$")
LEAST  = re.compile(r"^(least_step_mhz|least_overlap_mhz)\s*=\s*(\S+)$")
SAMPLE = re.compile(r"typical_sample_(\d+)")


class BandMapError(ValueError):
    pass


@dataclass(frozen=True)
class Bands:
    path:              Path
    low:               tuple        # GHz at VTUNE 0 V, codes 0 to 15
    high:              tuple        # GHz at VTUNE 1.2 V
    least_step_mhz:    float
    least_overlap_mhz: float


@dataclass(frozen=True)
class Spec:
    folder:  Path
    corners: dict
    samples: list


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def least_step(low, high) -> tuple[int, float]:
    """Code k with the least fall from k to k + 1 at either VTUNE end, and the fall in MHz."""
    return least({code: 1e3 * min(pair) for code, pair in falls(low, high).items()}, BandMapError, "step")


def least_overlap(low, high) -> tuple[int, float]:
    """Code k with the least f(k + 1, 1.2 V) - f(k, 0 V), and that overlap in MHz."""
    return least({code: 1e3 * value for code, value in overlaps(low, high).items()}, BandMapError, "overlap")


def agrees(printed: float, found: float) -> bool:
    return abs(printed - found) <= TOLERANCE * max(abs(printed), abs(found), FLOOR)


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def _parse(text: str) -> tuple[dict, dict]:
    """Frequencies by (code, end) and the printed least figures by name."""
    frequencies, printed, first = {}, {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not NAMES.match(line):
            continue
        if match := CODE.match(line):
            key, word = (int(match[1]), match[2]), match[3]
            if key[0] not in CODES:
                raise BandMapError(f"line {number}: code {key[0]} is not a bank code")
        elif match := LEAST.match(line):
            key, word = match[1], match[2]
        else:
            raise BandMapError(f"line {number} cannot be read: {line!r}")
        name = line.split("=")[0].strip()
        if key in first:
            raise BandMapError(f"line {number}: {name} appears twice (first on line {first[key]})")
        first[key] = number

        value = finite(word, name, number, BandMapError)
        if isinstance(key, str):
            printed[key] = value
        elif value > 0:
            frequencies[key] = value
        else:
            raise BandMapError(f"line {number}: {name} is {word}, not a frequency")
    return frequencies, printed


def read_log(path) -> Bands:
    """The sixteen bands of one post.log, checked against its printed least step and overlap."""
    path = Path(path)
    if not path.is_file():
        raise BandMapError(f"no post log {path}")
    try:
        frequencies, printed = _parse(path.read_text(errors="replace"))
    except BandMapError as error:
        raise BandMapError(f"{path} {error}") from None
    for code in CODES:
        for end in ("0", "1v2"):
            if (code, end) not in frequencies:
                raise BandMapError(f"{path} has no f_code_{code}_vtune_{end}_ghz")
    for name in ("least_step_mhz", "least_overlap_mhz"):
        if name not in printed:
            raise BandMapError(f"{path} has no {name}")

    low  = tuple(frequencies[code, "0"] for code in CODES)
    high = tuple(frequencies[code, "1v2"] for code in CODES)
    _, step = least_step(low, high)
    _, overlap = least_overlap(low, high)
    for name, found in (("least_step_mhz", step), ("least_overlap_mhz", overlap)):
        if not agrees(printed[name], found):
            raise BandMapError(f"{path}: {name} is {printed[name]!r}, but its codes give {found!r}")
    return Bands(path, low, high, step, overlap)


def read_spec(folder) -> Spec:
    """Bands of the three corners and of every typical mismatch sample of a sign-off run."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BandMapError(f"no spec folder {folder}; run make signoff")
    bands = folder / "bands"
    if not bands.is_dir():
        raise BandMapError(f"{folder} holds no bands run")

    corners = {}
    for corner in CORNERS:
        if not (bands / corner).is_dir():
            raise BandMapError(f"{bands} has no {corner} corner")
        corners[corner] = read_log(bands / corner / "post.log")

    numbers = sorted(int(match[1]) for entry in bands.iterdir()
                     if entry.is_dir() and (match := SAMPLE.fullmatch(entry.name)))
    if len(numbers) < SAMPLES:
        raise BandMapError(f"{bands} holds {len(numbers)} typical samples, fewer than {SAMPLES}")
    gaps = sorted(set(range(1, numbers[-1] + 1)) - set(numbers))
    if gaps:
        raise BandMapError(f"{bands} has no typical_sample_{gaps[0]}")
    samples = [read_log(bands / f"typical_sample_{number}" / "post.log") for number in numbers]
    return Spec(folder, corners, samples)


# ----------------------------------------------------------------------
# Band table
# ----------------------------------------------------------------------

def write_table(bands: Bands, output) -> Path:
    """CSV of one corner's bands; repr keeps every digit of the printed figures."""
    lines = [f"# written by {COMMAND} from {bands.path}", "code,f_vtune_0_ghz,f_vtune_1v2_ghz"]
    lines += [f"{code},{bands.low[code]!r},{bands.high[code]!r}" for code in CODES]
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    return output


# ----------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------

WIDTH  = 1200               # pixels, one micrometre of the drawing each
HEIGHT = 1040
DBU    = 0.001
TEXT   = 20                 # font magnification; glyphs are 0.7 of it high
TITLE  = 24

# layer: colour; later layers are drawn on top
COLOURS = {
    "grid":    0xd5d5d5,
    "slow":    0x1f4e9e,
    "typical": 0x1e8449,
    "fast":    0xc0392b,
    "sample":  0x707070,
    "limits":  0x000000,
    "axes":    0x000000,
    "text":    0x000000,
}
OFFSETS = {"slow": -0.26, "typical": 0.0, "fast": 0.26}   # of a code's width

BANDS_BOX   = kdb.DBox(110, 480, 1150, 920)
STEP_BOX    = kdb.DBox(110, 232, 1150, 292)
OVERLAP_BOX = kdb.DBox(110, 72, 1150, 132)


def ticks(low: float, high: float, count: int = 6) -> tuple[list, int]:
    """Round tick values that span low to high, and the decimals to print them with."""
    span = high - low
    if not span > 0:
        span = max(abs(high) * 0.01, 1e-3)
        low, high = low - span / 2, high + span / 2
    magnitude = 10 ** math.floor(math.log10(span / count))
    step = next(factor * magnitude for factor in (1, 2, 5, 10) if factor * magnitude >= span / count)
    first, last = math.floor(low / step + 1e-9), math.ceil(high / step - 1e-9)
    return [index * step for index in range(first, last + 1)], max(0, -math.floor(math.log10(step) + 1e-9))


class Canvas:
    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell("band_map")
        self.layers = {name: self.layout.layer(number + 1, 0) for number, name in enumerate(COLOURS)}
        self.font = kdb.TextGenerator.default_generator()

    def shapes(self, layer):
        return self.cell.shapes(self.layers[layer])

    def box(self, layer, left, bottom, right, top):
        self.shapes(layer).insert(kdb.DBox(left, bottom, right, top))

    def line(self, layer, points, width=2.0):
        self.shapes(layer).insert(kdb.DPath([kdb.DPoint(x, y) for x, y in points], width))

    def frame(self, box: kdb.DBox, width=2.0):
        corners = [(box.left, box.bottom), (box.right, box.bottom), (box.right, box.top), (box.left, box.top)]
        self.line("axes", corners + corners[:1], width)

    def text(self, string, x, y, size=TEXT, align="left", valign="bottom", upright=False, layer="text"):
        region = self.font.text(string, DBU, size)
        box = region.bbox()
        dx = {"left": 0, "center": -box.width() / 2, "right": -box.width()}[align]
        dy = {"bottom": 0, "middle": -box.height() / 2, "top": -box.height()}[valign]
        shift = kdb.Trans(round(dx), round(dy))
        turn = kdb.Trans(1 if upright else 0, False, round(x / DBU), round(y / DBU))
        self.shapes(layer).insert(region.transformed(turn * shift))
        return box.width() * DBU

    def swatch(self, layer, x, y, label):
        self.box(layer, x, y, x + 26, y + 14)
        return x + 36 + self.text(label, x + 36, y) + 34


def _band_panel(canvas: Canvas, spec: Spec):
    box = BANDS_BOX
    values = [f for bands in spec.corners.values() for f in bands.low + bands.high]
    marks, decimals = ticks(min(values), max(values))
    bottom, top = marks[0], marks[-1]
    pitch = box.width() / len(CODES)

    def y_of(f):
        return box.bottom + (f - bottom) / (top - bottom) * box.height()

    # grid and axes
    for mark in marks:
        canvas.line("grid", [(box.left, y_of(mark)), (box.right, y_of(mark))], 1.0)
        canvas.line("axes", [(box.left - 8, y_of(mark)), (box.left, y_of(mark))])
        canvas.text(f"{mark:.{decimals}f}", box.left - 14, y_of(mark), align="right", valign="middle")
    for code in CODES:
        x = box.left + (code + 0.5) * pitch
        if code:
            canvas.line("grid", [(box.left + code * pitch, box.bottom), (box.left + code * pitch, box.top)], 1.0)
        canvas.line("axes", [(x, box.bottom - 8), (x, box.bottom)])
        canvas.text(str(code), x, box.bottom - 16, align="center", valign="top")
    canvas.frame(box)
    canvas.text("code", box.center().x, box.bottom - 48, align="center", valign="top")
    canvas.text("f (GHz)", box.left - 80, box.center().y, align="center", valign="middle", upright=True)

    # bands, VTUNE 0 V at the plain end and 1.2 V at the cap
    for corner in CORNERS:
        bands = spec.corners[corner]
        for code in CODES:
            x = box.left + (code + 0.5 + OFFSETS[corner]) * pitch
            low, high = y_of(bands.low[code]), y_of(bands.high[code])
            canvas.box(corner, x - 0.07 * pitch, min(low, high), x + 0.07 * pitch, max(low, high))
            canvas.box(corner, x - 0.13 * pitch, high - 1.5, x + 0.13 * pitch, high + 1.5)

    # title and legend
    canvas.text("VCO core bands at three corners", box.left, 990, size=TITLE)
    x = box.left
    for corner in CORNERS:
        x = canvas.swatch(corner, x, 948, corner)
    canvas.text("bar from VTUNE 0 V to the cap at 1.2 V", x, 948)


def _spread_strip(canvas: Canvas, box: kdb.DBox, name: str, values: list, nominal: float):
    marks, decimals = ticks(min(values + [nominal]), max(values + [nominal]))
    left, right = marks[0], marks[-1]

    def x_of(value):
        return box.left + (value - left) / (right - left) * box.width()

    # grid and axis
    for mark in marks:
        canvas.line("grid", [(x_of(mark), box.bottom), (x_of(mark), box.top)], 1.0)
        canvas.line("axes", [(x_of(mark), box.bottom - 8), (x_of(mark), box.bottom)])
        canvas.text(f"{mark:.{decimals}f}", x_of(mark), box.bottom - 16, align="center", valign="top")
    canvas.frame(box)

    # samples in three lanes, so close ones stay apart
    lane = box.height() / 4
    for index, value in enumerate(values):
        y = box.bottom + lane * (1 + index % 3)
        canvas.box("sample", x_of(value) - 4, y - 4, x_of(value) + 4, y + 4)
    for value in (min(values), max(values)):
        canvas.line("limits", [(x_of(value), box.bottom), (x_of(value), box.top)], 3.0)
    canvas.line("typical", [(x_of(nominal), box.bottom), (x_of(nominal), box.top)], 3.0)

    canvas.text(f"{name} (MHz)", box.left, box.top + 12)
    canvas.text(f"least {min(values):.2f}   greatest {max(values):.2f}   typical corner {nominal:.2f}",
                box.right, box.top + 12, align="right")


def _spread_panel(canvas: Canvas, spec: Spec):
    typical = spec.corners["typical"]
    canvas.text(f"Spread over {len(spec.samples)} mismatch samples at typical", STEP_BOX.left, 372, size=TITLE)
    x = canvas.swatch("sample", STEP_BOX.left, 338, "sample")
    x = canvas.swatch("limits", x, 338, "least and greatest")
    canvas.swatch("typical", x, 338, "typical corner")
    _spread_strip(canvas, STEP_BOX, "least step", [bands.least_step_mhz for bands in spec.samples],
                  typical.least_step_mhz)
    _spread_strip(canvas, OVERLAP_BOX, "least overlap", [bands.least_overlap_mhz for bands in spec.samples],
                  typical.least_overlap_mhz)


def render(spec: Spec, output) -> Path:
    canvas = Canvas()
    _band_panel(canvas, spec)
    _spread_panel(canvas, spec)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("bitmap-oversampling", "3")
    index = view.show_layout(canvas.layout, False)
    for name, colour in COLOURS.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{canvas.layout.get_info(canvas.layers[name]).layer}/0@1"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_box(kdb.DBox(0, 0, WIDTH, HEIGHT))

    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), WIDTH, HEIGHT)
    view.erase_cellview(index)
    try:
        stamp(output, f"written by chrtile.views.band_map from {spec.folder}")
    except FloorplanError as error:
        raise BandMapError(str(error)) from None
    return output


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("spec", nargs="?", default=str(SPEC), help=f"spec folder of a sign-off run (default {SPEC})")
    parser.add_argument("--png", default=str(PNG))
    parser.add_argument("--csv", default=str(CSV))
    args = parser.parse_args(argv)
    try:
        spec = read_spec(args.spec)
        picture = render(spec, args.png)
        table = write_table(spec.corners["typical"], args.csv)
    except BandMapError as error:
        print(f"band_map: {error}", file=sys.stderr)
        return 1
    print(f"wrote {picture} and {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
