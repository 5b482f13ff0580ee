# ----------------------------------------------------------------------
# via.py   via stacks between routing metals
# ----------------------------------------------------------------------

from chrtile.draw.canvas import Canvas, DrawError


def _cut_rules(canvas: Canvas, level: int) -> tuple[float, float, float]:
    if level == 0:
        return canvas.kit.rule("V1.a"), canvas.kit.rule("V1.b"), canvas.kit.rule("V1.c1")
    return canvas.kit.rule("Vn.a"), canvas.kit.rule("Vn.b"), canvas.kit.rule("Vn.c1")


def _pad(canvas: Canvas, metal: str, x1: float, y1: float, x2: float, y2: float) -> None:
    kit = canvas.kit
    area = kit.rule("M1.d") if metal == "Metal1" else kit.rule("Mn.d")
    width, height = x2 - x1, y2 - y1
    while width * height < area:
        x1, x2 = kit.snap(x1 - kit.grid), kit.snap(x2 + kit.grid)
        width = x2 - x1
    canvas.box(metal, x1, y1, x2, y2)


def via_stack(canvas: Canvas, x: float, y: float, bottom: str, top: str,
              columns: int = 1, rows: int = 1) -> tuple[float, float, float, float]:
    """Cut arrays centred on (x, y) from metal bottom up to metal top."""
    kit = canvas.kit
    metals = kit.METALS
    low, high = metals.index(bottom), metals.index(top)
    if high <= low:
        raise DrawError(f"via stack from {bottom} to {top} goes nowhere")
    if high > 4:
        raise DrawError("via stacks reach Metal5 at most")

    extent = None
    for level in range(low, high):
        size, space, enclosure = _cut_rules(canvas, level)
        pitch = size + space
        span_x = columns * size + (columns - 1) * space
        span_y = rows * size + (rows - 1) * space
        x0 = kit.snap(x - span_x / 2)
        y0 = kit.snap(y - span_y / 2)
        for i in range(columns):
            for j in range(rows):
                cx = kit.snap(x0 + i * pitch)
                cy = kit.snap(y0 + j * pitch)
                canvas.box(kit.VIAS[level], cx, cy, cx + size, cy + size)
        box = (kit.snap(x0 - enclosure), kit.snap(y0 - enclosure),
               kit.snap(x0 + span_x + enclosure), kit.snap(y0 + span_y + enclosure))
        _pad(canvas, metals[level], *box)
        _pad(canvas, metals[level + 1], *box)
        extent = box
    return extent


# top via -> (rule family, enclosure by the metal below, by the metal above)
TOP_VIAS = {"TopVia1": ("TV1", "TV1.c", "TV1.d"), "TopVia2": ("TV2", "TV2.c", "TV2.d")}


def cut_array(canvas: Canvas, cut: str, x1: float, y1: float, x2: float, y2: float) -> int:
    """Cuts of one via layer filling the box less its end cap enclosure; returns the count.

    Arrays of Via1 to Via4 over 3 by 3 cuts take the wider array space (Vn.b1) between
    columns. A top via keeps the larger enclosure of its two metals on every side.
    """
    kit = canvas.kit
    if cut in TOP_VIAS:
        family, lower, upper = TOP_VIAS[cut]
        size, space = kit.rule(f"{family}.a"), kit.rule(f"{family}.b")
        enclosure = max(kit.rule(lower), kit.rule(upper))
    else:
        family = "V1" if cut == "Via1" else "Vn"
        size, space, enclosure = kit.rule(f"{family}.a"), kit.rule(f"{family}.b"), kit.rule(f"{family}.c1")

    def fit(extent, gap):
        return int((extent - 2 * enclosure + gap) / (size + gap) + 1e-9)

    rows = fit(y2 - y1, space)
    columns = fit(x2 - x1, space)
    column_space = space
    if rows > 3 and columns > 3 and cut not in TOP_VIAS:
        column_space = kit.rule(f"{family}.b1")
        columns = fit(x2 - x1, column_space)
    if columns < 1 or rows < 1:
        raise DrawError(f"no room for {cut} in ({x1}, {y1}, {x2}, {y2})")
    x0 = kit.snap((x1 + x2) / 2 - (columns * size + (columns - 1) * column_space) / 2)
    y0 = kit.snap((y1 + y2) / 2 - (rows * size + (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = kit.snap(x0 + i * (size + column_space)), kit.snap(y0 + j * (size + space))
            canvas.box(cut, x, y, kit.snap(x + size), kit.snap(y + size))
    return columns * rows
