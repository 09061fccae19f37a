import warnings
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall")


def load_wrdata(path, columns):
    """Read ngspice wrdata output (t v1 t v2 ...) into t and a dict of named arrays."""
    names = list(columns)
    if not names:
        raise ValueError("no column names given")
    if len(set(names)) != len(names):
        raise ValueError(f"repeated column names: {names}")
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")

    width = 2 * len(names)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, comments=None, ndmin=2)
    except ValueError:
        _scan(path, width)
        raise
    if data.size == 0:
        raise ValueError(f"{path}: no data")
    if data.shape[1] != width:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {width}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    t = data[:, 0]
    for k in range(1, len(names)):
        if not np.array_equal(data[:, 2 * k], t):
            raise ValueError(f"{path}: time column of {names[k]} differs from the first")
    if len(t) < 2 or np.any(np.diff(t) <= 0):
        raise ValueError(f"{path}: time is not strictly increasing")
    return t, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def _scan(path, width):
    # the slow pass runs only to name the first bad line when the fast reader fails
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {width}")
            try:
                [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value shapes differ: {t.shape} and {v.shape}")
    if len(t) < 2:
        raise ValueError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Interpolated times at which v crosses level (a sample equal to level counts as high)."""
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _trace(t, v)
    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(t, v, level, skip=0):
    """Successive rising-edge periods in seconds after skipping `skip` edges."""
    edges = crossings(t, v, level, "rise")[skip:]
    if len(edges) < 2:
        raise ValueError(f"{len(edges)} rising edges after skipping {skip}, need at least 2")
    return np.diff(edges)


def frequency(t, v, level, skip=0):
    """Mean frequency in Hz from rising edges after skipping `skip` edges."""
    edges = crossings(t, v, level, "rise")[skip:]
    if len(edges) < 3:
        raise ValueError(f"{len(edges)} rising edges after skipping {skip}, need at least 3")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty(t, v, level):
    """Mean high time over period in percent, over every whole rise-to-rise cycle."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    ratios = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise ValueError(f"{len(inside)} falling edges between rises at {start:.6e} and {stop:.6e} s")
        ratios.append((inside[0] - start) / (stop - start))
    if not ratios:
        raise ValueError("no whole cycle")
    return 100.0 * float(np.mean(ratios))


def count_edges(t, v, level, t0, t1, edge="rise"):
    """Number of crossings in [t0, t1), which must lie inside the record."""
    t, v = _trace(t, v)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"interval [{t0:.6e}, {t1:.6e}) is not inside the record [{t[0]:.6e}, {t[-1]:.6e}]")
    times = crossings(t, v, level, edge)
    return int(np.count_nonzero((times >= t0) & (times < t1)))
