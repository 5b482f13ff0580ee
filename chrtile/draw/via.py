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
