from __future__ import annotations

import bisect

ALLOW_PCT, ALLOW_PS = 5.0, 2.0


class GridError(RuntimeError):
    pass


def interp1_index(axis: list, x: float) -> tuple[int, float]:
    """Interval i and weight t with x = axis[i] + t * (axis[i+1] - axis[i]); x must lie on the
    axis's range (no extrapolation)."""
    if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
        raise GridError(f"axis {axis} does not rise strictly")
    if not axis[0] <= x <= axis[-1]:
        raise GridError(f"{x} lies outside the axis {axis[0]} .. {axis[-1]}")
    i = min(bisect.bisect_right(axis, x) - 1, len(axis) - 2)
    return i, (x - axis[i]) / (axis[i + 1] - axis[i])


def bilinear(xs: list, ys: list, table: list, x: float, y: float) -> float:
    """Liberty's table lookup inside the grid, linear in each axis. table[i][j] is at
    (xs[i], ys[j])."""
    if len(table) != len(xs) or any(len(r) != len(ys) for r in table):
        raise GridError(f"table is {len(table)} x {len(table[0]) if table else 0}, "
                        f"axes {len(xs)} x {len(ys)}")
    i, t = interp1_index(xs, x)
    j, u = interp1_index(ys, y)
    return ((1 - t) * (1 - u) * table[i][j] + t * (1 - u) * table[i + 1][j]
            + (1 - t) * u * table[i][j + 1] + t * u * table[i + 1][j + 1])


def miss_ratio(table_ns: float, sim_ns: float) -> float:
    """A table value's miss as a share of the allowance: max(5% of ngspice, 2 ps)."""
    allow = max(ALLOW_PCT / 100 * abs(sim_ns), ALLOW_PS * 1e-3)
    return abs(table_ns - sim_ns) / allow


def linear(xs: list, values: list, x: float) -> float:
    """Liberty's lookup of a one-axis table (min_pulse_width) inside its grid."""
    if len(values) != len(xs):
        raise GridError(f"{len(values)} values for an axis of {len(xs)} points")
    i, t = interp1_index(xs, x)
    return (1 - t) * values[i] + t * values[i + 1]
