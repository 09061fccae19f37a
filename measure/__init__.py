from .waveform import load_wrdata, crossings, frequency, periods, duty, count_edges
from .counter import prescale, gate_count, counted_frequency, monitor_reading
from .lock import read_loop_log, cancelled_error, locked, correction_agreement
from .spectrum import shaping_slope

__all__ = [
    "load_wrdata", "crossings", "frequency", "periods", "duty", "count_edges",
    "prescale", "gate_count", "counted_frequency", "monitor_reading",
    "read_loop_log", "cancelled_error", "locked", "correction_agreement",
    "shaping_slope",
]
