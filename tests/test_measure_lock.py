import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import lock
from measure.lock import cancelled_error, locked, read_loop_log

T_REF = 20e-9
N_MEAN = 23.953
T_OUT = T_REF / N_MEAN
TARGET = 2e-9
CYCLES = 200


def mash11(fraction, cycles):
    """MASH 1-1 output (-1 to +2) for a constant fraction."""
    first = second = 0.0
    carry_before = 0
    out = []
    for _ in range(cycles):
        first += fraction
        carry_first = int(first >= 1)
        first -= carry_first
        second += first
        carry_second = int(second >= 1)
        second -= carry_second
        out.append(carry_first + carry_second - carry_before)
        carry_before = carry_second
    return np.array(out)


def locked_loop(seed=7, cycles=CYCLES):
    """Edge times of a loop settling from a 400 ps step, with MASH dither and TDC residue."""
    rng = np.random.default_rng(seed)
    whole = int(N_MEAN)
    dither = mash11(N_MEAN - whole, cycles)
    moduli = whole + dither
    e_q = np.cumsum(dither - (N_MEAN - whole))

    cycle = np.arange(cycles)
    t_ref = 5e-9 + cycle * T_REF
    settling = 400e-12 * np.exp(-cycle * T_REF / 0.5e-6)
    residue = rng.uniform(-30e-12, 30e-12, cycles)
    t_div = t_ref[0] - T_REF + TARGET + np.cumsum(moduli) * T_OUT
    t_div = t_div + settling + residue
    lock = (cycle >= 60).astype(int)
    return {"cycle": cycle.astype(float), "t_ref": t_ref, "t_div": t_div, "e_q": e_q,
            "lock": lock.astype(float), "dac_code": 512 + 20 * np.exp(-cycle / 25.0),
            "phi": (t_div - t_ref - TARGET - e_q * T_OUT) / T_OUT}


def write_log(path, log, columns=("cycle", "t_ref", "t_div", "e_q", "lock")):
    lines = [",".join(columns)]
    for k in range(len(log["cycle"])):
        fields = []
        for name in columns:
            value = log[name][k]
            fields.append(str(int(value)) if name in ("cycle", "lock") else repr(float(value)))
        lines.append(",".join(fields))
    path.write_text("\n".join(lines) + "\n")
    return path


# the synthetic loop itself

def test_dither_spans_an_output_period():
    log = locked_loop()
    assert set(np.unique(mash11(N_MEAN - 23, 400))) <= {-1, 0, 1, 2}
    raw = (log["t_div"] - log["t_ref"])[-32:]
    assert np.ptp(raw) > 1.2 * T_OUT
    assert np.max(np.abs(log["e_q"])) <= 1.0


# locked

def test_locked_with_cancellation():
    assert locked(locked_loop(), T_OUT) == 1
    assert locked(locked_loop(seed=8), T_OUT) == 1


def test_not_locked_without_cancellation():
    log = locked_loop()
    log["e_q"] = np.zeros_like(log["e_q"])
    assert locked(log, T_OUT) == 0


def test_not_locked_with_doubled_e_q():
    log = locked_loop()
    log["e_q"] = 2 * log["e_q"]
    assert locked(log, T_OUT) == 0


def test_not_locked_with_e_q_sign_swapped():
    log = locked_loop()
    log["e_q"] = -log["e_q"]
    assert locked(log, T_OUT) == 0


def test_not_locked_when_flag_low_at_end():
    log = locked_loop()
    log["lock"][-1] = 0
    assert locked(log, T_OUT) == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_single_excursion_either_way(sign):
    log = locked_loop()
    log["t_div"][-5] += sign * 150e-12
    assert locked(log, T_OUT) == 0
    log["t_div"][-5] -= sign * 90e-12
    assert locked(log, T_OUT) == 1


def stepped_log(first_error, cycles=48):
    """Log whose cancelled error is TARGET on every cycle but the first, which is first_error further."""
    cycle = np.arange(cycles)
    t_ref = 5e-9 + cycle * T_REF
    e_q = np.resize([0.25, -0.5, 0.75, 0.0], cycles)
    t_div = t_ref + TARGET + e_q * T_OUT
    t_div[0] += first_error
    return {"cycle": cycle.astype(float), "t_ref": t_ref, "t_div": t_div, "e_q": e_q,
            "lock": np.ones(cycles)}


def test_window_of_the_whole_log():
    # 150 ps on the first of 48 cycles lies 146.9 ps from the window's mean, 100 ps lies 97.9 ps
    assert locked(stepped_log(150e-12), T_OUT, window=48) == 0
    assert locked(stepped_log(100e-12), T_OUT, window=48) == 1
    assert locked(stepped_log(150e-12), T_OUT, window=47) == 1


def test_window_longer_than_log_raises():
    log = stepped_log(0.0)
    for window in (49, 64):
        with pytest.raises(ValueError, match="window needs"):
            locked(log, T_OUT, window=window)


def test_cancelled_error_sign():
    assert cancelled_error(0.0, 1e-9, 1.0, 0.25e-9) == pytest.approx(0.75e-9)
    assert cancelled_error(0.0, 1e-9, -1.0, 0.25e-9) == pytest.approx(1.25e-9)
    with pytest.raises(ValueError):
        cancelled_error(0.0, 1e-9, 1.0, 0.0)


# reading the log

def test_log_round_trip(tmp_path):
    log = locked_loop()
    path = write_log(tmp_path / "loop.csv", log, ("cycle", "t_ref", "t_div", "e_q", "lock", "dac_code"))
    read = read_loop_log(path)
    assert set(read) == {"cycle", "t_ref", "t_div", "e_q", "lock", "dac_code"}
    assert np.allclose(read["t_div"], log["t_div"], rtol=1e-12)
    assert locked(read, T_OUT) == 1


def test_log_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_loop_log(tmp_path / "absent.csv")


def test_log_empty(tmp_path):
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(ValueError, match="empty"):
        read_loop_log(tmp_path / "empty.csv")


def test_log_missing_column(tmp_path):
    path = write_log(tmp_path / "loop.csv", locked_loop(), ("cycle", "t_ref", "t_div", "lock"))
    with pytest.raises(ValueError, match="e_q"):
        read_loop_log(path)


def test_log_truncated(tmp_path):
    text = write_log(tmp_path / "loop.csv", locked_loop()).read_text()
    (tmp_path / "cut.csv").write_text(text[: len(text) // 2])
    with pytest.raises(ValueError, match="fields"):
        read_loop_log(tmp_path / "cut.csv")
    lines = text.splitlines()
    (tmp_path / "short.csv").write_text("\n".join(lines[:40]) + "\n")
    with pytest.raises(ValueError, match="39 rows"):
        read_loop_log(tmp_path / "short.csv")


@pytest.mark.parametrize("bad", ["1.2e-9x", "nan", "inf", ""])
def test_log_garbled_value(tmp_path, bad):
    lines = write_log(tmp_path / "loop.csv", locked_loop()).read_text().splitlines()
    fields = lines[50].split(",")
    fields[2] = bad
    lines[50] = ",".join(fields)
    (tmp_path / "bad.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="t_div"):
        read_loop_log(tmp_path / "bad.csv")


def test_log_lock_not_binary(tmp_path):
    log = locked_loop()
    log["lock"][70] = 2
    path = write_log(tmp_path / "loop.csv", log)
    with pytest.raises(ValueError, match="lock"):
        read_loop_log(path)


def test_log_rows_out_of_order(tmp_path):
    lines = write_log(tmp_path / "loop.csv", locked_loop()).read_text().splitlines()
    lines[60], lines[61] = lines[61], lines[60]
    (tmp_path / "order.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="cycle"):
        read_loop_log(tmp_path / "order.csv")


# model against transistors

def test_plot_lock(tmp_path):
    log = locked_loop()
    path = write_log(tmp_path / "loop.csv", log, ("cycle", "t_ref", "t_div", "e_q", "lock", "dac_code", "phi"))
    out = tmp_path / "lock.png"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_lock.py"), str(path), str(out),
                    "--title", "synthetic loop"], check=True)
    header = out.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")
    assert (width, height) == (800, 500)


def test_plot_lock_garbled_log_fails(tmp_path):
    (tmp_path / "bad.csv").write_text("cycle,t_ref,t_div,lock\n1,2,3,1\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_lock.py"),
                             str(tmp_path / "bad.csv"), str(tmp_path / "bad.png")], capture_output=True)
    assert result.returncode != 0
    assert not (tmp_path / "bad.png").exists()


def test_cycle_periods_known_and_failing():
    ref = 10e-9 + 20e-9 * np.arange(4)
    osc = np.concatenate([np.arange(0, 30e-9, 1e-9), 30e-9 + np.arange(1, 40) * 0.8e-9])
    periods = lock.cycle_periods(osc, ref)
    assert periods == pytest.approx([1e-9, 0.8e-9, 0.8e-9], rel=1e-9)
    with pytest.raises(ValueError):
        lock.cycle_periods(osc, ref[::-1])
    with pytest.raises(ValueError):
        lock.cycle_periods(osc[osc < 50e-9], ref)


@pytest.mark.parametrize("slope", [30e-12, -45e-12])
def test_drift_per_cycle(slope):
    errors = 2e-9 + slope * np.arange(3) + np.array([0.0, 1e-12, 0.0])
    assert lock.drift_per_cycle(errors) == pytest.approx(slope, rel=1e-9)
    with pytest.raises(ValueError):
        lock.drift_per_cycle(errors[:1])
    with pytest.raises(ValueError):
        lock.drift_per_cycle([0.0, float("nan"), 1.0])


def test_correction_agreement_known_answers():
    reference = np.array([0.0, 5.0, 6.0, 6.0, 5.0, 5.0, 4.0])
    assert lock.correction_agreement(reference, reference) == 0.0
    assert lock.correction_agreement(reference, 2 * reference) == pytest.approx(100.0)
    assert lock.correction_agreement(reference, 0.5 * reference) == pytest.approx(50.0)
    assert lock.correction_agreement(reference, np.zeros(7)) == pytest.approx(100.0)
    # the reference sets the scale, so the order matters
    assert lock.correction_agreement(2 * reference, reference) == pytest.approx(50.0)
    with pytest.raises(ValueError):
        lock.correction_agreement(np.zeros(7), reference)
    with pytest.raises(ValueError):
        lock.correction_agreement(reference, reference[:-1])
    with pytest.raises(ValueError):
        lock.correction_agreement(reference, np.where(reference > 5.5, np.nan, reference))
