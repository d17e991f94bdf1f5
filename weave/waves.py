"""Edge and timing figures from ngspice waveforms."""

from pathlib import Path

import numpy as np


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = lines[0]
    if _is_number(names[0]):
        raise ValueError(f"{path}: first line is not a header of vector names")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in header")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path}, line {number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}, line {number}: non-numeric field") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than 2 rows of data")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: {names[0]} is not strictly increasing")
    return {name: table[:, column] for column, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _series(time, volts):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or volts.shape != time.shape:
        raise ValueError("time and volts must be 1-D arrays of equal length")
    if time.size < 2:
        raise ValueError("need at least 2 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, volts


def _crossings(time, volts, level, direction):
    time, volts = _series(time, volts)
    try:
        level = float(level)
    except (TypeError, ValueError):
        raise ValueError(f"level must be a number, got {level!r}") from None
    if not np.isfinite(level):
        raise ValueError("level must be finite")

    # Samples exactly at the level keep the side of the last sample off it,
    # so touching the level without crossing is not an edge.
    side = np.sign(volts - level)
    known = np.flatnonzero(side)
    if known.size < 2:
        return np.array([])
    before, after = known[:-1], known[1:]
    crossed = side[before] == -direction
    crossed &= side[after] == direction
    start = before[crossed]
    end = start + 1

    slope = (volts[end] - volts[start]) / (time[end] - time[start])
    return time[start] + (level - volts[start]) / slope


def rising_edges(time, volts, level):
    return _crossings(time, volts, level, 1)


def falling_edges(time, volts, level):
    return _crossings(time, volts, level, -1)


def _edges(edges, name, least):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name} must be a 1-D array")
    if edges.size < least:
        raise ValueError(f"{name}: need at least {least} edges, got {edges.size}")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name}: non-finite edge time")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name}: edge times are not strictly increasing")
    return edges


def phase_errors(ref_edges, fb_edges):
    """Return (ref_times, errors) with error = t_fb - t_ref, positive when fb is late.

    A ref edge counts only when a fb edge lies within half the median ref period.
    """
    ref = _edges(ref_edges, "ref_edges", 2)
    fb = _edges(fb_edges, "fb_edges", 1)
    window = 0.5 * np.median(np.diff(ref))

    after = np.searchsorted(fb, ref)
    left = fb[np.clip(after - 1, 0, fb.size - 1)]
    right = fb[np.clip(after, 0, fb.size - 1)]
    nearest = np.where(np.abs(left - ref) <= np.abs(right - ref), left, right)
    errors = nearest - ref
    paired = np.abs(errors) < window
    if not np.any(paired):
        raise ValueError("no fb edge within half a period of any ref edge")
    return ref[paired], errors[paired]


def deterministic_jitter_pp(edges, period):
    """Peak-to-peak deviation of consecutive edges from a grid of exactly `period`."""
    edges = _edges(edges, "edges", 3)
    if not (np.isfinite(period) and period > 0):
        raise ValueError("period must be positive")
    intervals = np.diff(edges) / period
    if np.any(intervals < 0.5) or np.any(intervals > 1.5):
        raise ValueError("an edge is missing or extra (interval outside 0.5 to 1.5 periods)")
    deviation = edges - period * np.arange(edges.size)
    return float(np.ptp(deviation))


def duty_error_pct(rises, falls):
    """Worst |duty - 50| in % over the complete cycles from one rise to the next."""
    rises = _edges(rises, "rises", 2)
    falls = _edges(falls, "falls", 1)
    worst = 0.0
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise ValueError(f"cycle at {start:.6g} s has {inside.size} falls, expected 1")
        duty = 100 * (inside[0] - start) / (stop - start)
        worst = max(worst, abs(duty - 50))
    return worst


def spacing_error_pct(rises, falls, ideal):
    """Worst |s - ideal| / ideal in % over adjacent edges, rises and falls merged."""
    rises = _edges(rises, "rises", 0)
    falls = _edges(falls, "falls", 0)
    if not (np.isfinite(ideal) and ideal > 0):
        raise ValueError("ideal spacing must be positive")
    if rises.size + falls.size < 2:
        raise ValueError("need at least 2 edges")

    times = np.concatenate([rises, falls])
    kinds = np.concatenate([np.ones(rises.size), -np.ones(falls.size)])
    order = np.argsort(times, kind="stable")
    times, kinds = times[order], kinds[order]
    if np.any(kinds[1:] == kinds[:-1]) or np.any(np.diff(times) <= 0):
        raise ValueError("rises and falls do not alternate")
    spacing = np.diff(times)
    return float(np.max(np.abs(spacing - ideal)) / ideal * 100)


def _step_reference(errors, step_index):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be a 1-D array of finite values")
    if not (isinstance(step_index, (int, np.integer)) and 1 <= step_index < errors.size - 1):
        raise ValueError("step_index needs at least one error before it and one after it")
    baseline = np.median(errors[max(0, step_index - 5):step_index])
    step = abs(errors[step_index] - baseline)
    if step == 0:
        raise ValueError("no step at step_index")
    return errors, baseline, step


TOP_SHARE = 0.9


def settling_tau(errors, step_index):
    """Decay time constant in comparison cycles after a reference phase step.

    The step comparison carries the whole step, and where the line's bias lags vctrl
    the error then grows for a comparison or two, following the lag rather than the
    loop gain. The fit therefore starts at the last error within TOP_SHARE of the
    largest, so a flat top fits the same whichever of its errors is larger. In a
    first-order loop that is the first error after the step.
    """
    errors, baseline, step = _step_reference(errors, step_index)
    floor = max(3e-12, 0.02 * step)
    residual = np.abs(errors[step_index + 1:] - baseline)
    start = int(np.flatnonzero(residual >= TOP_SHARE * residual.max())[-1])
    if start == residual.size - 1:
        raise ValueError("errors do not decay after the step")
    residual = residual[start:]
    under = np.flatnonzero(residual <= floor)
    count = under[0] if under.size else residual.size
    if count < 3:
        raise ValueError(f"only {count} errors above the {floor:.3g} s floor, need 3")

    cycles = np.arange(count)
    slope, _ = np.polyfit(cycles, np.log(residual[:count]), 1)
    if slope >= 0:
        raise ValueError("errors do not decay after the step")
    return float(-1 / slope)


def settling_time(errors, step_index, fraction=0.1):
    """Comparisons after the step until the error stays within `fraction` of the step.

    The crossing is interpolated on a log scale between the last comparison outside and
    the next one, so two runs that settle alike give close figures even when they
    cross in the same cycle.
    """
    if not (0 < fraction < 1):
        raise ValueError("fraction must be between 0 and 1")
    errors, baseline, step = _step_reference(errors, step_index)
    level = fraction * step
    residual = np.concatenate([[step], np.abs(errors[step_index + 1:] - baseline)])
    outside = np.flatnonzero(residual > level)
    last = outside[-1]
    if last == residual.size - 1:
        raise ValueError("error has not settled by the last comparison")
    upper, lower = residual[last], max(residual[last + 1], 1e-3 * level)
    return float(last + np.log(upper / level) / np.log(upper / lower))


def settle_cycles(errors, step_index, fraction=0.1):
    """Offset from step_index of the first comparison from which the error stays
    within fraction of the step."""
    if not (0 < fraction < 1):
        raise ValueError("fraction must be between 0 and 1")
    errors, baseline, step = _step_reference(errors, step_index)
    outside = np.flatnonzero(np.abs(errors[step_index + 1:] - baseline) > fraction * step)
    if outside.size and outside[-1] == errors.size - step_index - 2:
        raise ValueError("error has not settled by the last comparison")
    return int(outside[-1] + 2) if outside.size else 1
