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


# ----------------------------------------------------------------------
# Common-centroid grid of unequal groups
# ----------------------------------------------------------------------

SPARE = "dummy"
GRID_STEPS = 2_000_000      # search nodes before the best assignment found is taken


def _slot_order(rows: int, columns: int) -> list[tuple[int, int]]:
    """Slots outside in, each followed by its point mirror."""
    def key(slot):
        x, y = 2 * slot[1] - (columns - 1), 2 * slot[0] - (rows - 1)
        return (-abs(x), -abs(y), y, x)

    order, seen = [], set()
    for slot in sorted(((row, column) for row in range(rows) for column in range(columns)), key=key):
        if slot in seen:
            continue
        mirror = (rows - 1 - slot[0], columns - 1 - slot[1])
        for item in (slot, mirror):
            if item not in seen:
                order.append(item)
                seen.add(item)
    return order


def _prefix(values) -> list[int]:
    sums = [0]
    for value in sorted(values):
        sums.append(sums[-1] + value)
    return sums


def mirror_grid(counts: dict[str, int], rows: int, columns: int, spare: str = SPARE,
                steps: int = GRID_STEPS) -> list[list[str]]:
    """Group of every slot, rows from the bottom, every group's centroid on the grid centre.

    Slots left over hold `spare`. A group of one unit can only sit in the centre slot.
    """
    text = ", ".join(f"{group}={count}" for group, count in counts.items())
    for name, value in (("rows", rows), ("columns", columns)):
        if not isinstance(value, int) or value < 1:
            raise PatternError(f"a grid needs a whole number of {name}, not {value!r}")
    if not counts:
        raise PatternError("a grid needs at least one group")
    for group, count in counts.items():
        if not isinstance(count, int) or count < 1:
            raise PatternError(f"group {group} needs a whole number of units, not {count!r} (counts {text})")
        if group == spare:
            raise PatternError(f"group {group} has the name of the spare slots (counts {text})")
    slots = rows * columns
    if sum(counts.values()) > slots:
        raise PatternError(f"{sum(counts.values())} units do not fit {rows} by {columns} slots (counts {text})")

    # Slot positions are doubled, so they are whole numbers about the centre. With an even
    # number of rows or columns every position is odd there, and an odd group cannot sum to zero.
    for group, count in counts.items():
        for name, value in (("rows", rows), ("columns", columns)):
            if count % 2 and value % 2 == 0:
                raise PatternError(f"group {group} has an odd count and cannot centre on {value} {name} "
                                   f"(counts {text})")
    singles = [group for group, count in counts.items() if count == 1]
    if len(singles) > 1:
        raise PatternError(f"groups {' and '.join(singles)} each have one unit, and only the centre slot "
                           f"centres one (counts {text})")

    # Groups are tried largest first, then by name, so the result does not depend on the order of counts.
    groups = sorted(counts, key=lambda group: (-counts[group], group))
    order = _slot_order(rows, columns)
    xs = [2 * column - (columns - 1) for _, column in order]
    ys = [2 * row - (rows - 1) for row, _ in order]
    penalty = [columns - 1 - abs(x) for x in xs]
    index = {slot: position for position, slot in enumerate(order)}
    neighbours = [[index[(r, c)] for r, c in ((row - 1, column), (row + 1, column), (row, column - 1), (row, column + 1))
                   if (r, c) in index] for row, column in order]
    low_x = [_prefix(xs[p:]) for p in range(slots + 1)]
    high_x = [_prefix([-x for x in xs[p:]]) for p in range(slots + 1)]
    low_y = [_prefix(ys[p:]) for p in range(slots + 1)]
    high_y = [_prefix([-y for y in ys[p:]]) for p in range(slots + 1)]
    low_penalty = [_prefix(penalty[p:]) for p in range(slots + 1)]

    # Cost, smallest first: same-group units side by side or one above the other, then
    # spare slots away from the row ends. Ties keep the first assignment in search order.
    spares = slots - sum(counts.values())
    names = groups + [spare]
    left = {group: counts[group] for group in groups}
    left[spare] = spares
    sum_x = {group: 0 for group in groups}
    sum_y = {group: 0 for group in groups}
    taken = [None] * slots
    floor = (0, low_penalty[0][spares])
    best = {"cost": None, "taken": None, "nodes": 0}

    def reachable(position):
        for group in groups:
            k = left[group]
            if not (low_x[position][k] <= -sum_x[group] <= -high_x[position][k]):
                return False
            if not (low_y[position][k] <= -sum_y[group] <= -high_y[position][k]):
                return False
        return True

    def search(position, joins, spread):
        best["nodes"] += 1
        if best["nodes"] > steps:
            return True
        if best["cost"] is not None and (joins, spread + low_penalty[position][left[spare]]) >= best["cost"]:
            return False
        if position == slots:
            best["cost"], best["taken"] = (joins, spread), list(taken)
            return best["cost"] == floor
        # At a row end a spare is tried first, since the cost sends spares there.
        for name in (names if penalty[position] else [spare] + groups):
            if left[name] == 0:
                continue
            taken[position] = name
            left[name] -= 1
            if name == spare:
                done = search(position + 1, joins, spread + penalty[position])
            else:
                sum_x[name] += xs[position]
                sum_y[name] += ys[position]
                touching = sum(1 for other in neighbours[position] if taken[other] == name)
                done = reachable(position + 1) and search(position + 1, joins + touching, spread)
                sum_x[name] -= xs[position]
                sum_y[name] -= ys[position]
            left[name] += 1
            taken[position] = None
            if done:
                return True
        return False

    if reachable(0):
        search(0, 0, 0)
    if best["taken"] is None:
        if best["nodes"] > steps:
            raise PatternError(f"no centred assignment found in {steps} search steps for {rows} by {columns} "
                               f"slots (counts {text})")
        raise PatternError(f"no assignment of {rows} by {columns} slots centres every group (counts {text})")
    grid = [[None] * columns for _ in range(rows)]
    for position, (row, column) in enumerate(order):
        grid[row][column] = best["taken"][position]
    return grid
