# ----------------------------------------------------------------------
# ring.py   substrate guard rings and well tie strips
# ----------------------------------------------------------------------

from dataclasses import dataclass

from chrtile.draw.canvas import Canvas, DrawError


@dataclass
class Ring:
    name: str
    net: str
    inner: tuple[float, float, float, float]
    outer: tuple[float, float, float, float]
    metal: tuple[float, float, float, float]
    metal_width: float


def band_width(kit) -> float:
    """Activ and Metal1 width of a ring band, one contact row wide."""
    return kit.snap(kit.rule("Cnt.a") + 2 * kit.rule("Cnt.c") + 0.06)


def _band_contacts(canvas: Canvas, inner, outer, width: float) -> None:
    """One contact row along each band of a ring; the sides keep Cnt.b1 from the corner rows."""
    kit = canvas.kit
    cont = kit.rule("Cnt.a")
    pitch = kit.snap(cont + kit.rule("Cnt.b1"))
    middle = kit.snap(width / 2)
    a, o = inner, outer
    for start, stop, fixed, horizontal in (
        (o[0], o[2], o[1] + middle, True), (o[0], o[2], a[3] + middle, True),
        (a[1], a[3], o[0] + middle, False), (a[1], a[3], a[2] + middle, False),
    ):
        margin = kit.rule("Cnt.c") if horizontal else kit.rule("Cnt.b1")
        count = int((stop - start - 2 * margin - cont) // pitch) + 1
        first = kit.snap((start + stop) / 2 - (count - 1) * pitch / 2)
        for i in range(max(count, 0)):
            position = kit.snap(first + i * pitch)
            x, y = (position, fixed) if horizontal else (fixed, position)
            canvas.centred("Cont", kit.snap(x), kit.snap(y), cont, cont)


def ptap_ring(canvas: Canvas, name: str, net: str, x1: float, y1: float, x2: float, y2: float) -> Ring:
    """Activ, pSD, contacts and Metal1 around the box (x1, y1, x2, y2), which stays free."""
    kit = canvas.kit
    width = band_width(kit)
    implant = kit.rule("pSD.c1")
    if not all(kit.on_grid(v) for v in (x1, y1, x2, y2)):
        raise DrawError("guard ring box is off the grid")
    if x2 - x1 < 1.0 or y2 - y1 < 1.0:
        raise DrawError("guard ring encloses less than 1 um")

    # Activ and pSD bands, Metal1 on top
    a = (kit.snap(x1 - implant), kit.snap(y1 - implant), kit.snap(x2 + implant), kit.snap(y2 + implant))
    o = (kit.snap(a[0] - width), kit.snap(a[1] - width), kit.snap(a[2] + width), kit.snap(a[3] + width))
    for layer, grow in (("Activ", 0.0), ("Metal1", 0.0), ("pSD", implant)):
        i0, i1, i2, i3 = (kit.snap(a[0] + grow), kit.snap(a[1] + grow), kit.snap(a[2] - grow), kit.snap(a[3] - grow))
        e0, e1, e2, e3 = (kit.snap(o[0] - grow), kit.snap(o[1] - grow), kit.snap(o[2] + grow), kit.snap(o[3] + grow))
        canvas.box(layer, e0, e1, e2, i1)
        canvas.box(layer, e0, i3, e2, e3)
        canvas.box(layer, e0, i1, i0, i3)
        canvas.box(layer, i2, i1, e2, i3)

    _band_contacts(canvas, a, o, width)
    outer = (kit.snap(o[0] - implant), kit.snap(o[1] - implant), kit.snap(o[2] + implant), kit.snap(o[3] + implant))
    return Ring(name, net, (x1, y1, x2, y2), outer, o, width)


def ntap_gap(kit) -> float:
    """Box edge to the Activ band of an ntap ring.

    The box may hold pSD up to its edge, so the band keeps pSD.d1 from it and its contacts keep Cnt.g1.
    """
    return kit.snap(max(kit.rule("pSD.d1"), kit.rule("Cnt.g1") - (band_width(kit) - kit.rule("Cnt.a")) / 2))


def ntap_ring(canvas: Canvas, name: str, net: str, x1: float, y1: float, x2: float, y2: float) -> Ring:
    """N+ Activ, contacts and Metal1 around the box (x1, y1, x2, y2), in one NWell over ring and box."""
    kit = canvas.kit
    width = band_width(kit)
    if not all(kit.on_grid(v) for v in (x1, y1, x2, y2)):
        raise DrawError("ntap ring box is off the grid")
    if x2 - x1 < 1.0 or y2 - y1 < 1.0:
        raise DrawError("ntap ring encloses less than 1 um")

    gap = ntap_gap(kit)
    a = (kit.snap(x1 - gap), kit.snap(y1 - gap), kit.snap(x2 + gap), kit.snap(y2 + gap))
    o = (kit.snap(a[0] - width), kit.snap(a[1] - width), kit.snap(a[2] + width), kit.snap(a[3] + width))
    for layer in ("Activ", "Metal1"):
        canvas.box(layer, o[0], o[1], o[2], a[1])
        canvas.box(layer, o[0], a[3], o[2], o[3])
        canvas.box(layer, o[0], a[1], a[0], a[3])
        canvas.box(layer, a[2], a[1], o[2], a[3])

    _band_contacts(canvas, a, o, width)

    well = kit.rule("NW.e")
    outer = (kit.snap(o[0] - well), kit.snap(o[1] - well), kit.snap(o[2] + well), kit.snap(o[3] + well))
    canvas.box("NWell", *outer)
    return Ring(name, net, (x1, y1, x2, y2), outer, o, width)


# ----------------------------------------------------------------------
# Tie strips
# ----------------------------------------------------------------------

@dataclass
class Strip:
    name: str
    net: str
    kind: str
    activ: tuple[float, float, float, float]
    outer: tuple[float, float, float, float]
    contacts: int


def tap_strip(canvas: Canvas, kind: str, name: str, net: str, x1: float, y1: float, x2: float, y2: float) -> Strip:
    """One row of contacts along the Activ box (x1, y1, x2, y2), Metal1 over it, pSD or NWell around it."""
    kit = canvas.kit
    if kind not in ("ptap", "ntap"):
        raise DrawError(f"tie kind {kind!r} is neither 'ptap' nor 'ntap'")
    if not all(kit.on_grid(v) for v in (x1, y1, x2, y2)):
        raise DrawError(f"{kind} strip box is off the {kit.grid} um grid")
    cont = kit.rule("Cnt.a")
    enclosure = kit.rule("Cnt.c")
    short, long = sorted((round(x2 - x1, 6), round(y2 - y1, 6)))
    narrowest = kit.snap(cont + 2 * enclosure)
    if short < narrowest:
        raise DrawError(f"{kind} strip is {short:g} um wide, under the {narrowest:g} um that one contact row needs")
    if short * long < kit.rule("Act.d") - 1e-9:
        raise DrawError(f"{kind} strip area {short * long:.4g} um2 is under Act.d ({kit.rule('Act.d')} um2)")

    # implant or well margin
    if kind == "ptap":
        layer, grow = "pSD", kit.rule("pSD.c1")
        area = (short + 2 * grow) * (long + 2 * grow)
        if area < kit.rule("pSD.k") - 1e-9:
            raise DrawError(f"ptap strip pSD area {area:.4g} um2 is under pSD.k ({kit.rule('pSD.k')} um2)")
    else:
        layer, grow = "NWell", kit.rule("NW.e")
    outer = (kit.snap(x1 - grow), kit.snap(y1 - grow), kit.snap(x2 + grow), kit.snap(y2 + grow))
    canvas.box("Activ", x1, y1, x2, y2)
    canvas.box("Metal1", x1, y1, x2, y2)
    canvas.box(layer, *outer)

    # contacts, one row centred along the long side
    # Slack is split on the grid downwards, so an odd slack never takes the Cnt.c margin.
    pitch = kit.snap(cont + kit.rule("Cnt.b"))
    count = int((long - 2 * enclosure - cont) / pitch + 1e-9) + 1

    def first(low, span, number):
        slack = span - 2 * enclosure - cont - (number - 1) * pitch
        return kit.snap(low + enclosure + cont / 2 + kit.grid * int(slack / 2 / kit.grid + 1e-9))

    horizontal = x2 - x1 >= y2 - y1
    if horizontal:
        x0, y0, step_x, step_y = first(x1, x2 - x1, count), first(y1, y2 - y1, 1), pitch, 0.0
    else:
        x0, y0, step_x, step_y = first(x1, x2 - x1, 1), first(y1, y2 - y1, count), 0.0, pitch
    for i in range(count):
        canvas.centred("Cont", kit.snap(x0 + i * step_x), kit.snap(y0 + i * step_y), cont, cont)
    return Strip(name, net, kind, (x1, y1, x2, y2), outer, count)


def ptap_strip(canvas: Canvas, name: str, net: str, x1: float, y1: float, x2: float, y2: float) -> Strip:
    """Substrate tie strip in pSD."""
    return tap_strip(canvas, "ptap", name, net, x1, y1, x2, y2)


def ntap_strip(canvas: Canvas, name: str, net: str, x1: float, y1: float, x2: float, y2: float) -> Strip:
    """NWell tie strip, N+ Activ in its own NWell."""
    return tap_strip(canvas, "ntap", name, net, x1, y1, x2, y2)
