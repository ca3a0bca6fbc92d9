# ============================================================================
# test_placement.py    unit array site assignment
# ============================================================================

import pytest

from pocsteer.placement import (PATTERNS, PlacementError, centroid, check_centroids, core_shape,
                                default_groups, place, row)

BINARY = [16, 8, 4, 2, 1]
SEGMENTED = [8, 8, 8, 4, 2, 1]


def sites_of(grid, index):
    return [(r, c) for r, line in enumerate(grid) for c, entry in enumerate(line) if entry == index]


# ---------------------------------------------------------------------------
# Core shape and default groups
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("units, shape", [(1, (2, 2)), (7, (2, 4)), (31, (4, 8)), (127, (8, 16))])
def test_core_shape(units, shape):
    assert core_shape(units) == shape


@pytest.mark.parametrize("units", [0, -1, 2.0, "31"])
def test_core_shape_refuses_bad_count(units):
    with pytest.raises(PlacementError, match="units must be an integer >= 1"):
        core_shape(units)


@pytest.mark.parametrize("units, groups", [(31, BINARY), (7, [4, 2, 1]), (5, [1] * 5), (1, [1])])
def test_default_groups(units, groups):
    assert default_groups(units) == groups


# ---------------------------------------------------------------------------
# Centroid pattern
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("groups", [BINARY, SEGMENTED])
def test_centroid_builds_both_groupings(groups):
    rows, cols, grid = place(31, groups)
    assert (rows, cols) == (4, 8)
    check_centroids(grid, groups)
    assert sum(entry is None for line in grid for entry in line) == 1

    for index, size in enumerate(groups):
        sites = sites_of(grid, index)
        assert len(sites) == size
        if size == 1:
            (r, c), = sites
            assert (2 * r - rows + 1) ** 2 + (2 * c - cols + 1) ** 2 <= 4
            assert grid[rows - 1 - r][cols - 1 - c] is None
            continue
        assert 2 * sum(r for r, _ in sites) == size * (rows - 1)
        assert 2 * sum(c for _, c in sites) == size * (cols - 1)
        assert 2 * sum(r < rows // 2 for r, _ in sites) == size
        assert 2 * sum(c < cols // 2 for _, c in sites) == size


def test_centroid_is_deterministic():
    assert place(31, SEGMENTED) == place(31, SEGMENTED)


def test_centroid_spreads_segments_over_rows():
    _, _, grid = place(31, SEGMENTED)
    for index in range(3):
        sites = sites_of(grid, index)
        assert {r for r, _ in sites} == {0, 1, 2, 3}
        assert len({c for _, c in sites}) >= 6


def test_centroid_spreads_largest_group():
    rows, cols, grid = place(127)
    sites = sites_of(grid, 0)
    assert {r for r, _ in sites} == set(range(rows))
    assert {c for _, c in sites} == set(range(cols))


@pytest.mark.parametrize("groups", [[9, 9, 9, 4], [4, 9, 9, 9], [9, 9, 9, 3, 1], [1, 3, 9, 9, 9], [1, 1, 1, 1]],
                         ids=str)
def test_centroid_shares_pairs_between_leftovers(groups):
    # Leftover units fill both sites of the pairs around the centre, so these
    # fit where one pair a leftover would overflow the core.
    units = sum(groups)
    rows, cols, grid = place(units, groups)
    check_centroids(grid, groups)
    assert sum(entry is None for line in grid for entry in line) == rows * cols - units


def test_centroid_refuses_even_group_left_short():
    # seven leftovers touch four pairs, so twelve pairs remain for thirteen
    with pytest.raises(PlacementError, match=r"group 7 \(26 units\) cannot be placed in point-symmetric pairs on a 4 x 8 core"):
        centroid(4, 8, [1, 1, 1, 1, 1, 1, 1, 26])


def test_centroid_refuses_even_group_left_short_when_listed_first():
    # odd groups reserve their pairs first, so the shortage falls on the even group
    with pytest.raises(PlacementError, match=r"group 0 \(26 units\) cannot be placed in point-symmetric pairs on a 4 x 8 core"):
        centroid(4, 8, [26, 1, 1, 1, 1, 1, 1, 1])


@pytest.mark.parametrize("groups, message", [
    ([25] + [1] * 8, r"group 0 \(25 units\) has no spare pair of sites for its odd unit on a 4 x 8 core"),
    ([1] * 8 + [25], r"group 8 \(25 units\) has no spare pair of sites for its odd unit on a 4 x 8 core"),
])
def test_centroid_refuses_odd_groups_past_spare_pairs(groups, message):
    # twelve pairs and the four pairs that eight single units share leave no
    # pair for the last leftover
    with pytest.raises(PlacementError, match=message):
        centroid(4, 8, groups)


@pytest.mark.parametrize("groups", [[1, 1], [1, 3], [3, 5], [31, 33], [5, 1, 1, 1]], ids=str)
def test_two_leftovers_share_one_pair(groups):
    # With no spare site, two odd groups must put their leftovers on the two
    # sites of one point-symmetric pair.
    rows, cols, grid = place(sum(groups), groups)
    check_centroids(grid, groups)


@pytest.mark.parametrize("groups", [[1] * 6, [2, 1, 1, 1, 1, 1]], ids=str)
def test_place_refuses_a_single_unit_past_one_pitch(groups):
    # Only four sites lie within one pitch of the centre
    with pytest.raises(PlacementError, match=r"\(1 unit\) has its centroid more than one site pitch off"):
        place(sum(groups), groups)


def test_centroid_refuses_odd_group_past_core():
    with pytest.raises(PlacementError, match=r"group 0 \(7 units\) cannot be placed in point-symmetric pairs on a 2 x 2 core"):
        centroid(2, 2, [7])


def test_centroid_refuses_odd_core():
    with pytest.raises(PlacementError, match="even number of rows and columns"):
        centroid(3, 4, [2])


def test_large_array_builds():
    rows, cols, grid = place(127)
    assert (rows, cols) == (8, 16)
    check_centroids(grid, default_groups(127))


# ---------------------------------------------------------------------------
# Known limits of the centroid pattern
# ---------------------------------------------------------------------------

THREE_ODD = [(29, [25, 3, 1]), (9, [5, 3, 1])]


@pytest.mark.parametrize("units, groups", THREE_ODD)
def test_centroid_builds_three_odd_groups(units, groups):
    place(units, groups)


@pytest.mark.parametrize("units, groups", THREE_ODD)
def test_centroid_keeps_three_odd_groups_within_one_pitch(units, groups):
    _, _, grid = place(units, groups)
    check_centroids(grid, groups)


def test_centroid_keeps_three_single_groups_within_one_pitch():
    groups = [1, 1, 1, 6]
    _, _, grid = place(9, groups)
    check_centroids(grid, groups)


@pytest.mark.xfail(strict=True, raises=PlacementError, reason="pocsteer:miss:placement_single_groups "
                   "only the four sites around the centre hold a one-unit group within one pitch, so twelve one-unit groups are refused")
def test_centroid_builds_twelve_single_groups():
    _, _, grid = place(12)
    check_centroids(grid, default_groups(12))


# ---------------------------------------------------------------------------
# Centroid check
# ---------------------------------------------------------------------------

def fabricated(single_site):
    grid = [[0] * 4] + [[None] * 4 for _ in range(4)] + [[0] * 4]
    grid[single_site[0]][single_site[1]] = 1
    return grid


def test_check_accepts_single_unit_nearest_centre():
    check_centroids(fabricated((2, 1)), [8, 1])


def test_check_refuses_single_unit_one_and_a_half_pitches_off():
    with pytest.raises(PlacementError, match=r"group 1 \(1 unit\) has its centroid more than one site pitch"):
        check_centroids(fabricated((1, 1)), [8, 1])


@pytest.mark.parametrize("grid", [[[0, 0], [None, None]], [[None, None], [0, 0]], [[0, None], [0, None]], [[None, 0], [None, 0]]])
def test_check_refuses_unbalanced_pair(grid):
    with pytest.raises(PlacementError, match="not balanced"):
        check_centroids(grid, [2])


@pytest.mark.parametrize("grid, message", [
    ([[0, 1], [None, 0]], "holds 0 sites"),
    ([[0, 7], [None, 0]], "no group index"),
    ([[0, None, 0], [None, None, None]], "rectangle"),
    ([[0, None], [None]], "rectangle"),
    ([], "rectangle"),
])
def test_check_refuses_garbled_grid(grid, message):
    with pytest.raises(PlacementError, match=message):
        check_centroids(grid, [2, 1] if message == "no group index" else [2, 1, 1])


# ---------------------------------------------------------------------------
# Row pattern and validation
# ---------------------------------------------------------------------------

def test_row_places_groups_in_order():
    rows, cols, grid = place(7, pattern="row")
    assert grid == [[0, 0, 0, 0], [1, 1, 2, None]]
    assert PATTERNS["row"] is row


@pytest.mark.parametrize("units, groups, pattern, message", [
    (31, [16, 8, 4, 2, 2], "centroid", r"groups must add up to units \(31\), got 32"),
    (31, [16, 8, 4, 2], "centroid", r"groups must add up to units \(31\), got 30"),
    (31, [16, 8, 4, 2, 1, 0], "centroid", r"groups\[5\] must be an integer >= 1, got 0"),
    (31, None, "spiral", "pattern must be one of centroid, row, got 'spiral'"),
    (0, None, "centroid", "units must be an integer >= 1, got 0"),
])
def test_place_refuses_bad_parameters(units, groups, pattern, message):
    with pytest.raises(PlacementError, match=message):
        place(units, groups, pattern)
