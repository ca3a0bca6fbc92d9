# ============================================================================
# placement.py    unit site assignment for current-source arrays
# ============================================================================


class PlacementError(ValueError):
    pass


def _label(index, size):
    return f"group {index} ({size} unit{'' if size == 1 else 's'})"


# ---------------------------------------------------------------------------
# Core shape and default groups
# ---------------------------------------------------------------------------

def _check_units(units):
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise PlacementError(f"units must be an integer >= 1, got {units!r}")


def core_shape(units):
    _check_units(units)
    best = None
    rows = 2
    while True:
        cols = -(-units // rows)
        cols += cols % 2
        if cols < rows:
            break
        key = (rows * cols, cols - rows, rows)
        if best is None or key < best[0]:
            best = (key, (rows, cols))
        rows += 2
    return best[1]


def default_groups(units):
    _check_units(units)
    if units & (units + 1) == 0:
        return [1 << bit for bit in reversed(range(units.bit_length()))]
    return [1] * units


# ---------------------------------------------------------------------------
# Patterns
# ---------------------------------------------------------------------------

def _deal(weights):
    # smooth weighted round-robin deal
    total = sum(weights)
    credit = [0] * len(weights)
    picks = []
    for _ in range(total):
        credit = [value + weight for value, weight in zip(credit, weights)]
        pick = max(range(len(weights)), key=lambda index: (credit[index], -index))
        credit[pick] -= total
        picks.append(pick)
    return picks


def centroid(rows, cols, groups):
    if rows < 2 or cols < 2 or rows % 2 or cols % 2:
        raise PlacementError(f"the centroid pattern needs an even number of rows and columns, got {rows} x {cols}")
    core = f"{rows} x {cols} core"
    grid = [[None] * cols for _ in range(rows)]
    half = [(row, col) for row in range(rows // 2) for col in range(cols)]

    # reservation count, odd groups first
    # Pairs of odd groups and the pair each leftover unit spoils are counted before any even
    # group, so a shortage names an even group unless the odd groups alone overflow the core.
    odd = [index for index, size in enumerate(groups) if size % 2]
    even = [index for index, size in enumerate(groups) if size % 2 == 0]
    reserved = 0
    for index in odd:
        reserved += groups[index] // 2
        if reserved > len(half):
            raise PlacementError(f"{_label(index, groups[index])} cannot be placed in point-symmetric pairs on a {core}")

    # odd units nearest the centre
    # The smallest odd group takes the nearest site, because a leftover unit moves a small
    # group's centroid the most. Sites of one point-symmetric pair are taken one after the
    # other, so two leftovers share a pair and the four sites around the centre hold four
    # one-unit groups.
    def distance(site):
        return (2 * site[0] - rows + 1) ** 2 + (2 * site[1] - cols + 1) ** 2

    def pair(site):
        return site if site[0] < rows // 2 else (rows - 1 - site[0], cols - 1 - site[1])

    nearest = sorted(((row, col) for row in range(rows) for col in range(cols)),
                     key=lambda site: (distance(site), pair(site), site))
    taken = set()
    for place_index, index in enumerate(sorted(odd, key=lambda index: (groups[index], index))):
        row, col = nearest[place_index]
        taken.add(pair((row, col)))
        if reserved + len(taken) > len(half):
            raise PlacementError(f"{_label(index, groups[index])} has no spare pair of sites for its odd unit on a {core}")
        grid[row][col] = index
    reserved += len(taken)

    for index in even:
        reserved += groups[index] // 2
        if reserved > len(half):
            raise PlacementError(f"{_label(index, groups[index])} cannot be placed in point-symmetric pairs on a {core}")

    # point-symmetric pairs
    # The half is walked row by row, each row starting one column further on. A group dealt at a
    # fixed interval then lands in other columns on every row instead of forming a stripe.
    walk = [(row, (row + step) % cols) for row in range(rows // 2) for step in range(cols)]
    free = [site for site in walk if site not in taken]
    weights = [size // 2 for size in groups] + [len(half) - reserved]
    for (row, col), index in zip(free, _deal(weights)):
        if index < len(groups):
            grid[row][col] = grid[rows - 1 - row][cols - 1 - col] = index
    return grid


def row(rows, cols, groups):
    if sum(groups) > rows * cols:
        raise PlacementError(f"the row pattern holds at most {rows * cols} units on a {rows} x {cols} core, got {sum(groups)}")
    order = [index for index, size in enumerate(groups) for _ in range(size)]
    order += [None] * (rows * cols - len(order))
    return [order[line * cols:(line + 1) * cols] for line in range(rows)]


PATTERNS = {"centroid": centroid, "row": row}


# ---------------------------------------------------------------------------
# Entry point
# ---------------------------------------------------------------------------

def place(units, groups=None, pattern="centroid"):
    _check_units(units)
    if pattern not in PATTERNS:
        raise PlacementError(f"pattern must be one of {', '.join(PATTERNS)}, got {pattern!r}")
    groups = default_groups(units) if groups is None else list(groups)
    if not groups:
        raise PlacementError("groups must hold at least one group")
    for index, size in enumerate(groups):
        if isinstance(size, bool) or not isinstance(size, int) or size < 1:
            raise PlacementError(f"groups[{index}] must be an integer >= 1, got {size!r}")
    if sum(groups) != units:
        raise PlacementError(f"groups must add up to units ({units}), got {sum(groups)}")
    rows, cols = core_shape(units)
    grid = PATTERNS[pattern](rows, cols, groups)
    if pattern == "centroid":
        check_centroids(grid, groups)
    return rows, cols, grid


# ---------------------------------------------------------------------------
# Centroid check
# ---------------------------------------------------------------------------

def check_centroids(grid, groups):
    rows = len(grid)
    cols = len(grid[0]) if rows else 0
    if not rows or not cols or rows % 2 or cols % 2 or any(len(line) != cols for line in grid):
        raise PlacementError("grid must be a rectangle with an even number of rows and columns")
    for line in grid:
        for entry in line:
            if entry is not None and entry not in range(len(groups)):
                raise PlacementError(f"grid holds {entry!r}, which is no group index")

    for index, size in enumerate(groups):
        label = _label(index, size)
        sites = [(r, c) for r in range(rows) for c in range(cols) if grid[r][c] == index]
        if len(sites) != size:
            raise PlacementError(f"{label} holds {len(sites)} sites")

        # offsets in half pitches, so the centre is exact
        row_sum = sum(2 * r - rows + 1 for r, _ in sites)
        col_sum = sum(2 * c - cols + 1 for _, c in sites)
        top = sum(r < rows // 2 for r, _ in sites)
        left = sum(c < cols // 2 for _, c in sites)
        if size % 2 == 0 and (row_sum or col_sum or 2 * top != size or 2 * left != size):
            raise PlacementError(f"{label} is not balanced about the core centre")
        if size % 2 and row_sum ** 2 + col_sum ** 2 > 4 * size ** 2:
            raise PlacementError(f"{label} has its centroid more than one site pitch off the core centre")
