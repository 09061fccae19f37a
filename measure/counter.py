import numpy as np

from .waveform import crossings

F_REF = 50e6
PRESCALE = 16
FREQUENCY_CYCLES = 3200


def prescale(edges, ratio=PRESCALE, phase=0):
    """Edge times of a divide-by-ratio counter clocked by `edges`, starting after `phase` edges."""
    edges = np.asarray(edges, dtype=float)
    if ratio < 1 or not 0 <= phase < ratio:
        raise ValueError(f"ratio {ratio} and phase {phase} do not make a counter")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times are not strictly increasing")
    return edges[phase::ratio]


def gate_count(edges, t_open, cycles, f_ref=F_REF):
    """Edges counted in a gate of `cycles` reference periods that opens at t_open."""
    edges = np.asarray(edges, dtype=float)
    if cycles < 1:
        raise ValueError(f"gate of {cycles} reference cycles")
    t_close = t_open + cycles / f_ref
    count = int(np.count_nonzero((edges >= t_open) & (edges < t_close)))
    if count == 0:
        raise ValueError(f"no edge inside the gate [{t_open:.6e}, {t_close:.6e})")
    return count


def counted_frequency(count, cycles, f_ref=F_REF, ratio=PRESCALE):
    """Output frequency in Hz read from a prescaled count over `cycles` reference periods."""
    if count < 1 or cycles < 1:
        raise ValueError(f"count {count} over {cycles} cycles")
    return count * ratio * f_ref / cycles


def monitor_reading(t, v, level, t_open, cycles=FREQUENCY_CYCLES, f_ref=F_REF, ratio=PRESCALE,
                    prescaled=False):
    """Count and frequency as the monitor reads them, from the raw output or from mon_clk."""
    t = np.asarray(t, dtype=float)
    t_close = t_open + cycles / f_ref
    if not (t[0] <= t_open and t_close <= t[-1]):
        raise ValueError(f"gate [{t_open:.6e}, {t_close:.6e}) is not inside the record [{t[0]:.6e}, {t[-1]:.6e}]")
    edges = crossings(t, v, level, "rise")
    if not prescaled:
        edges = prescale(edges, ratio)
    count = gate_count(edges, t_open, cycles, f_ref)
    return count, counted_frequency(count, cycles, f_ref, ratio)
