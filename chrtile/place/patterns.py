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


# ----------------------------------------------------------------------
# Binary-weighted array
# ----------------------------------------------------------------------

# Point-symmetric slot pairs of a 5 by 3 grid, (row, column) with column 0
# nearest the switches, in the order the bits take them: one pair for bit 1,
# two for bit 2 and four for bit 3.
BINARY_PAIRS = [
    ((1, 2), (3, 0)),
    ((0, 1), (4, 1)),
    ((1, 0), (3, 2)),
    ((0, 0), (4, 2)),
    ((0, 2), (4, 0)),
    ((1, 1), (3, 1)),
    ((2, 0), (2, 2)),
]


def binary_grid(bits: int = 4, rows: int = 5, columns: int = 3) -> list[list[int]]:
    """Bit number of every slot, LSB in the centre slot, rows from the bottom."""
    if (bits, rows, columns) != (4, 5, 3):
        raise PatternError(f"a binary grid is drawn for 4 bits in 5 by 3 slots, not {bits} bits "
                           f"in {rows} by {columns}")
    grid = [[None] * columns for _ in range(rows)]
    grid[rows // 2][columns // 2] = 0
    pairs = iter(BINARY_PAIRS)
    for bit in range(1, bits):
        for _ in range(2 ** (bit - 1)):
            for row, column in next(pairs):
                grid[row][column] = bit
    return grid
