import csv
import math
from pathlib import Path

import numpy as np

LOG_COLUMNS = ("cycle", "t_ref", "t_div", "e_q", "lock")
LOG_ROWS = 40


def read_loop_log(path):
    """Loop log as a dict of arrays, one per column (extra columns such as dac_code kept)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None:
            raise ValueError(f"{path}: empty log")
        header = [name.strip() for name in header]
        missing = [name for name in LOG_COLUMNS if name not in header]
        if missing:
            raise ValueError(f"{path}: missing columns {missing}")
        if len(set(header)) != len(header):
            raise ValueError(f"{path}: repeated column in {header}")

        rows = []
        for row in reader:
            if not row or all(not field.strip() for field in row):
                continue
            if len(row) != len(header):
                raise ValueError(f"{path}:{reader.line_num}: {len(row)} fields, expected {len(header)}")
            values = []
            for name, field in zip(header, row):
                try:
                    value = float(field)
                except ValueError:
                    raise ValueError(f"{path}:{reader.line_num}: {name} is not a number: {field!r}") from None
                if not math.isfinite(value):
                    raise ValueError(f"{path}:{reader.line_num}: {name} is not finite: {field!r}")
                values.append(value)
            rows.append(values)

    if len(rows) < LOG_ROWS:
        raise ValueError(f"{path}: {len(rows)} rows, need at least {LOG_ROWS}")
    data = np.array(rows)
    log = {name: data[:, k] for k, name in enumerate(header)}
    if np.any(np.diff(log["cycle"]) <= 0):
        raise ValueError(f"{path}: cycle is not strictly increasing")
    if np.any(np.diff(log["t_ref"]) <= 0):
        raise ValueError(f"{path}: t_ref is not strictly increasing")
    if not np.all(np.isin(log["lock"], (0.0, 1.0))):
        raise ValueError(f"{path}: lock holds a value other than 0 or 1")
    return log


def cancelled_error(t_ref, t_div, e_q, t_out):
    """Divider-to-reference time error less the MASH error e_q (output periods), in seconds."""
    t_ref, t_div, e_q = (np.asarray(x, dtype=float) for x in (t_ref, t_div, e_q))
    if not t_out > 0:
        raise ValueError(f"output period {t_out} is not positive")
    return (t_div - t_ref) - e_q * t_out


def locked(log, t_out, window=32, tol=100e-12):
    """1 if the lock flag is set at the end and the cancelled error stays within tol of its mean."""
    if len(log["cycle"]) < window:
        raise ValueError(f"{len(log['cycle'])} rows, window needs {window}")
    if log["lock"][-1] != 1:
        return 0
    error = cancelled_error(log["t_ref"], log["t_div"], log["e_q"], t_out)[-window:]
    spread = np.max(np.abs(error - np.mean(error)))
    return int(spread <= tol)


def cycle_periods(osc_rises, ref_rises):
    """Mean oscillator period in each reference cycle, from its first to its last rising edge inside
    the cycle. A cycle with fewer than two edges fails."""
    osc_rises = np.asarray(osc_rises, dtype=float)
    ref_rises = np.asarray(ref_rises, dtype=float)
    if len(ref_rises) < 2 or np.any(np.diff(ref_rises) <= 0):
        raise ValueError("reference edges are fewer than two or out of order")
    periods = []
    for begin, end in zip(ref_rises, ref_rises[1:]):
        inside = osc_rises[(osc_rises >= begin) & (osc_rises < end)]
        if len(inside) < 2:
            raise ValueError(f"{len(inside)} oscillator edges in the cycle from {begin:.6e} s")
        periods.append((inside[-1] - inside[0]) / (len(inside) - 1))
    return np.array(periods)


def drift_per_cycle(errors):
    """Least-squares slope of a time error over consecutive cycles, in seconds a cycle."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("a drift needs two finite errors or more")
    return float(np.polyfit(np.arange(len(errors)), errors, 1)[0])


def correction_agreement(reference, model):
    """Rms difference of a model's correction from the reference's, in percent of the reference's rms.
    Both are taken from the same start, so neither is offset."""
    reference = np.asarray(reference, dtype=float)
    model = np.asarray(model, dtype=float)
    if reference.ndim != 1 or model.shape != reference.shape or len(reference) < 2:
        raise ValueError("the model's correction does not cover the reference's cycles")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(model))):
        raise ValueError("a correction holds a non-finite value")
    scale = np.sqrt(np.mean(reference ** 2))
    if scale == 0:
        raise ValueError("the reference makes no correction")
    return 100.0 * float(np.sqrt(np.mean((reference - model) ** 2)) / scale)
