"""Static margins of the 6T cell from open-loop butterfly curves.

Curve L is D measured while DB is forced along the sweep, curve R is DB measured while
D is forced. We map both into the Seevinck frame, u = D - DB across the butterfly and
v = D + DB along its diagonal, and compare them at every break point of either curve.
Half their separation in v is the side of the square that fits between them there,
and the line D = DB (u = 0) divides the ZERO side (u < 0) from the ONE side (u > 0).
"""

import numpy as np

from .errors import MeasureError

# A forced curve that moves less than this fraction of the rail span never flipped.
MIN_FALL_FRACTION = 0.05

# The written side's curve runs below its GND rail where the bitline is at 0, and turns
# up by tens of millivolts once its pull-down conducts; a strong writer hardly falls at
# all. Such a curve is checked for a slope below this fraction of the grid step, which
# keeps it single-valued in the Seevinck frame and still catches a jump of a failed step.
WRITTEN_SLOPE = 0.25


def check_curves(sweep, curves, *, low, high, tolerance=1e-3, min_fall=None, name="curve") -> None:
    sweep = np.asarray(sweep, dtype=float)
    curves = np.asarray(curves, dtype=float)

    # forced grid
    if sweep.ndim != 1 or sweep.size < 3:
        raise MeasureError(f"sweep must be 1-D with at least 3 points, got shape {sweep.shape}")
    if not np.all(np.isfinite(sweep)):
        raise MeasureError("sweep holds non-finite values")
    if np.any(np.diff(sweep) <= 0):
        raise MeasureError("sweep is not strictly increasing")
    if abs(sweep[0] - low) > 1e-3 or abs(sweep[-1] - high) > 1e-3:
        raise MeasureError(
            f"sweep runs {sweep[0]:.4f} V to {sweep[-1]:.4f} V, not across the rails {low:.4f} V to {high:.4f} V"
        )

    # curve shape and values
    if curves.ndim < 1 or curves.shape[-1] != sweep.size:
        raise MeasureError(f"{name} of shape {curves.shape} does not match a sweep of {sweep.size} points")
    table = curves.reshape(-1, sweep.size)
    bad = ~np.all(np.isfinite(table), axis=1)
    if np.any(bad):
        raise MeasureError(f"{name} of cell {_first(bad)} holds non-finite values")

    rise = np.diff(table, axis=1)
    bad = np.any(rise > tolerance, axis=1)
    if np.any(bad):
        cell = _first(bad)
        step = int(np.argmax(rise[cell]))
        raise MeasureError(
            f"{name} of cell {cell} rises {rise[cell, step] * 1e3:.2f} mV at sweep {sweep[step + 1]:.4f} V"
        )

    bad = np.any((table < low - 0.05) | (table > high + 0.05), axis=1)
    if np.any(bad):
        raise MeasureError(f"{name} of cell {_first(bad)} leaves the rails by more than 50 mV")

    if min_fall is None:
        min_fall = MIN_FALL_FRACTION * (high - low)
    fall = table[:, 0] - table[:, -1]
    bad = fall < min_fall
    if np.any(bad):
        cell = _first(bad)
        raise MeasureError(f"{name} of cell {cell} falls only {fall[cell] * 1e3:.1f} mV, the cell never flips")


def _first(mask) -> int:
    return int(np.flatnonzero(mask)[0])


def read_snm(sweep, curve_l, curve_r):
    return _lobes(sweep, curve_l, curve_r)


def hold_snm(sweep, curve_l, curve_r, *, must_flip=True):
    """Hold lobes of hold curves. Far below its retention voltage a cell's inverters have no
    gain, and a curve that hardly falls is the right answer there: must_flip=False accepts it,
    and its lobes come out closed. Every other check of the curves still applies."""
    return _lobes(sweep, curve_l, curve_r, min_fall=None if must_flip else -np.inf)


def _lobes(sweep, curve_l, curve_r, min_fall=None):
    separation, across = _separation(sweep, curve_l, curve_r, ("curve L", "curve R"), min_fall=min_fall)
    zero = _side_max(separation, across <= 0, "ZERO")
    one = _side_max(-separation, across >= 0, "ONE")
    return zero, one


def write_margin(sweep, curve_l_write0, curve_r_read, curve_l_read, curve_r_write1):
    # The write margin is the old state's lobe figure with its sign turned, so a
    # failed write gives minus its leftover lobe and a good one the narrowest gap.
    separation, across = _separation(sweep, curve_l_write0, curve_r_read, ("curve L write ZERO", "curve R read"),
                                     written="l")
    wm_zero = -_side_max(-separation, across >= 0, "ONE")

    separation, across = _separation(sweep, curve_l_read, curve_r_write1, ("curve L read", "curve R write ONE"),
                                     written="r")
    wm_one = -_side_max(separation, across <= 0, "ZERO")
    return wm_zero, wm_one


def worst(zero, one):
    """Smaller of the two data values' margins and the name of the failing one."""
    zero = np.asarray(zero, dtype=float)
    one = np.asarray(one, dtype=float)
    margin = np.minimum(zero, one)
    failing = np.where(zero <= one, "zero", "one")
    return margin, failing


# Seevinck frame

def _check_written(sweep, curve, name):
    step = float(np.min(np.diff(sweep))) if sweep.size > 1 else 0.0
    check_curves(sweep, curve, low=sweep[0], high=sweep[-1], tolerance=WRITTEN_SLOPE * step, min_fall=-np.inf,
                 name=name)


def _separation(sweep, curve_l, curve_r, names, written=None, min_fall=None):
    sweep = np.asarray(sweep, dtype=float)
    curve_l = np.asarray(curve_l, dtype=float)
    curve_r = np.asarray(curve_r, dtype=float)
    if curve_l.shape != curve_r.shape:
        raise MeasureError(f"{names[0]} of shape {curve_l.shape} and {names[1]} of shape {curve_r.shape} differ")
    if sweep.ndim != 1 or sweep.size < 3:
        raise MeasureError(f"sweep must be 1-D with at least 3 points, got shape {sweep.shape}")
    if written == "l":
        _check_written(sweep, curve_l, names[0])
    else:
        check_curves(sweep, curve_l, low=sweep[0], high=sweep[-1], min_fall=min_fall, name=names[0])
    if written == "r":
        _check_written(sweep, curve_r, names[1])
    else:
        check_curves(sweep, curve_r, low=sweep[0], high=sweep[-1], min_fall=min_fall, name=names[1])

    shape = curve_l.shape[:-1]
    points = sweep.size
    curve_l = curve_l.reshape(-1, points)
    curve_r = curve_r.reshape(-1, points)

    # curve R runs along increasing u as D rises, curve L as DB falls, so we
    # reverse curve L; the running maximum absorbs rises within the tolerance
    across_r = np.maximum.accumulate(sweep - curve_r, axis=1)
    along_r = sweep + curve_r
    across_l = np.maximum.accumulate((curve_l - sweep)[:, ::-1], axis=1)
    along_l = (curve_l + sweep)[:, ::-1]

    # Both curves are piecewise linear in u, so their separation takes its extremes
    # at break points of either curve; u = 0 is added so that each side has a point.
    zero = np.zeros((curve_l.shape[0], 1))
    at_r = along_r - _interpolate_rows(across_r, across_l, along_l)
    at_l = _interpolate_rows(across_l, across_r, along_r) - along_l
    at_zero = _interpolate_rows(zero, across_r, along_r) - _interpolate_rows(zero, across_l, along_l)

    separation = 0.5 * np.concatenate([at_r, at_l, at_zero], axis=1)
    across = np.concatenate([across_r, across_l, zero], axis=1)
    return separation.reshape(shape + separation.shape[-1:]), across.reshape(shape + across.shape[-1:])


def _side_max(values, side, label):
    inside = side & np.isfinite(values)
    empty = ~np.any(inside, axis=-1)
    if np.any(empty):
        cell = int(np.flatnonzero(empty.ravel())[0])
        raise MeasureError(f"butterfly of cell {cell} does not reach its {label} side")
    return np.max(np.where(inside, values, -np.inf), axis=-1)


def _interpolate_rows(x, xp, fp):
    """Row-wise linear interpolation, NaN outside each row's own range of xp."""
    rows, count = xp.shape
    low = min(xp.min(), x.min())
    span = max(xp.max(), x.max()) - low + 1.0
    offset = (np.arange(rows) * span)[:, None]

    flat_xp = (xp - low + offset).ravel()
    flat_x = (x - low + offset).ravel()
    index = np.searchsorted(flat_xp, flat_x, side="right") - 1
    first = np.repeat(np.arange(rows) * count, x.shape[1])
    index = np.clip(index, first, first + count - 2)

    xp_flat = xp.ravel()
    fp_flat = fp.ravel()
    x_flat = x.ravel()
    left = xp_flat[index]
    width = xp_flat[index + 1] - left
    fraction = np.divide(x_flat - left, width, out=np.zeros_like(x_flat), where=width > 0)
    result = fp_flat[index] + fraction * (fp_flat[index + 1] - fp_flat[index])

    outside = (x_flat < xp_flat[first]) | (x_flat > xp_flat[first + count - 1])
    result[outside] = np.nan
    return result.reshape(x.shape)
