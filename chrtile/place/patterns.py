# ----------------------------------------------------------------------
# patterns.py   common-centroid unit patterns
# ----------------------------------------------------------------------


class PatternError(ValueError):
    pass


def cross_quad(units: int, first: str = "A", second: str = "B") -> list[list[str]]:
    """Two rows, A B B A ... over B A A B ..., for two devices of `units` units each."""
    if units < 4 or units % 4:
        raise PatternError(f"a cross-quad needs a multiple of 4 units a device, not {units}")
    top = []
    for i in range(units):
        top.append(first if i % 4 in (0, 3) else second)
    bottom = [second if unit == first else first for unit in top]
    return [top, bottom]


def centroid(rows: list[list[str]], group: str) -> tuple[float, float]:
    """Centroid of one group in slot units, origin at the pattern centre."""
    slots = [(column, row) for row, line in enumerate(rows) for column, name in enumerate(line) if name == group]
    if not slots:
        raise PatternError(f"group {group} is not in the pattern")
    width = max(len(line) for line in rows)
    x = sum(column for column, _ in slots) / len(slots) - (width - 1) / 2
    y = sum(row for _, row in slots) / len(slots) - (len(rows) - 1) / 2
    return x, y
