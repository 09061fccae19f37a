import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
WORK = ROOT / "build" / "rtl" / "units"

FRACTION = 1 << 24
STAGES = 15


def run_bench(name, rows, tag, plusargs=()):
    """Run tests/cases/rtl_tb_<name>.sv in Icarus on the rows and return its rows."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = WORK / f"{name}_{tag}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    bench = CASES / f"rtl_tb_{name}.sv"
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(folder / "bench.vvp"), "-s", f"rtl_tb_{name}", str(bench)]
        + [str(path) for path in RTL],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    (folder / "stimulus.txt").write_text("".join(" ".join(str(v) for v in row) + "\n" for row in rows))
    result = subprocess.run(["vvp", "-n", "bench.vvp", *plusargs], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = (folder / "response.txt").read_text().split("\n")
    response = [[int(v) for v in line.split()] for line in lines if line.strip()]
    assert len(response) == len(rows), f"{name}: {len(response)} rows back for {len(rows)}"
    return response


# ring state and counter for a phase, in the order the ring runs

def ring_levels(phase):
    fine = phase % (2 * STAGES)
    unstable = (fine % STAGES + 1) % STAGES
    first = 1 if fine < STAGES else 0
    levels = [0] * STAGES
    offset = (-unstable) % STAGES
    base = first ^ (offset & 1)
    for i in range(STAGES):
        levels[(unstable + i) % STAGES] = base ^ (i & 1)
    return levels


def ring_by_propagation():
    # one edge running round an odd ring, one stage delay per step
    levels = [1, 1] + [k % 2 for k in range(2, STAGES)]
    unstable = 1
    states = []
    for _ in range(2 * STAGES):
        states.append(list(levels))
        levels[unstable] ^= 1
        unstable = (unstable + 1) % STAGES
    return states


def word(levels):
    return sum(bit << i for i, bit in enumerate(levels))


def test_ring_encoding_matches_propagation():
    assert [ring_levels(p) for p in range(2 * STAGES)] == ring_by_propagation()


def test_decode_every_phase():
    rows = [(int(p > 0), format(word(ring_levels(p)), "x"), p // 30, 1, 0) for p in range(960)]
    response = run_bench("decode", rows, "every")
    assert [r[0] for r in response] == list(range(960))
    assert response[0][2] == 0
    assert all(r[1] == 1 and r[2] == 1 for r in response[1:])


def test_decode_windows_sign_and_wrap():
    rng = np.random.default_rng(7)
    phase, rows, expected = 0, [], []
    for k in range(400):
        window = int(rng.integers(0, 400))
        sign = int(rng.integers(0, 2))
        phase = (phase + window) % 960
        rows.append((int(k > 0), format(word(ring_levels(phase)), "x"), phase // 30, sign, 0))
        expected.append(window if sign else -window)
    response = run_bench("decode", rows, "windows")
    assert [r[1] for r in response[1:]] == expected[1:]
    assert [r[2] for r in response] == [0] + [1] * 399


def rebuilt_code(row):
    _, _, _, count_step, fine_step, wrapped = row
    rest = 30 * count_step + fine_step
    return rest + (960 if wrapped else 0) * (-1 if rest > 0 else 1)


def test_decode_parts_rebuild_the_code():
    rng = np.random.default_rng(11)
    phase, rows = 0, []
    for k in range(600):
        phase = (phase + int(rng.integers(0, 960))) % 960
        over = int(rng.random() < 0.05)
        rows.append((int(k > 2), format(word(ring_levels(phase)), "x"), phase // 30, int(rng.integers(0, 2)), over))
    response = run_bench("decode", rows, "parts")
    valid = [r for r in response if r[2] == 1]
    assert len(valid) > 500
    # the parts carry the window's sign, and a wrap adds 960 against the sign of the rest
    assert all(rebuilt_code(r) == r[1] for r in valid)
    assert sum(r[5] for r in valid) > 100
    assert all(r[3:] == [0, 0, 0] for r in response if r[2] == 0)


def test_decode_single_misread_moves_one_step():
    rows, truth = [], []
    for phase in list(range(60)) + [400, 417, 959]:
        for stage in range(STAGES):
            levels = ring_levels(phase)
            levels[stage] ^= 1
            rows.append((1, format(word(levels), "x"), phase // 30, 1, 0))
            truth.append(phase)
    response = run_bench("decode", rows, "misread")
    # the counter has no say in a misread of the ring, so compare within one ring period
    errors = [(r[0] - p + 15) % 30 - 15 for r, p in zip(response, truth)]
    assert max(abs(e) for e in errors) == 1


def test_decode_over_range_reseeds():
    phases = [100, 160, 500, 530, 600]
    overs = [0, 0, 1, 0, 0]
    rows = [(int(k > 0), format(word(ring_levels(p)), "x"), p // 30, 1, o)
            for k, (p, o) in enumerate(zip(phases, overs))]
    response = run_bench("decode", rows, "over")
    assert [r[2] for r in response] == [0, 1, 0, 1, 1]
    assert response[1][1] == 60
    assert response[3][1] == 30
    assert response[4][1] == 70


def test_decode_restart_discards_first():
    rows = [(e, format(word(ring_levels(p)), "x"), p // 30, 0, 0)
            for e, p in [(0, 10), (1, 30), (0, 50), (1, 90), (1, 95)]]
    response = run_bench("decode", rows, "restart")
    # the reading taken at the edge that enables the decoder is only a base
    assert [r[2] for r in response] == [0, 1, 0, 1, 1]
    assert response[1][1] == -20
    assert response[3][1] == -40
    assert response[4][1] == -5


def read_ring_sequence(path):
    states = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or len(fields[0]) != STAGES or set(fields[0]) - {"0", "1"} \
                or not fields[1].isdigit() or int(fields[1]) > 31:
            raise ValueError(f"{path.name} line {number}: cannot read '{line}'")
        # written s14 first
        states.append(([int(bit) for bit in reversed(fields[0])], int(fields[1])))
    return states


def test_decode_sequence_from_the_ring_bench():
    sequence = CASES / "gro_state_sequence.txt"
    if not sequence.exists():
        pytest.xfail("gro_state_sequence.txt has not been written by the ring bench yet")
    states = read_ring_sequence(sequence)
    assert len(states) == 2 * STAGES
    rows = [(1, format(word(levels), "x"), count, 1, 0) for levels, count in states]
    response = run_bench("decode", rows, "ring_bench")
    # one ring period from just after s0 rises, one step a state
    first = 30 * states[0][1]
    assert [r[0] for r in response] == list(range(first, first + 2 * STAGES))
    assert all(r[1] == 1 for r in response[1:])


def test_ring_sequence_reader_rejects_garbled_lines(tmp_path):
    bad = tmp_path / "sequence.txt"
    for text in ("01010101010101 6\n", "0101010101010x1 6\n", "010101010101011\n", "010101010101011 32\n"):
        bad.write_text("# s14..s0 q\n" + text)
        with pytest.raises(ValueError):
            read_ring_sequence(bad)


# modulator

def mash_rows(n, cycles, excite=0):
    return [(int(round(n * FRACTION)), excite)] * cycles


@pytest.mark.parametrize("n, excite, c0", [(22.3141, 0, 0), (24.0, 1, 0), (22.3141, 0, 10240), (24.0, 1, 9830)])
def test_mash_next_target_is_the_error_a_cycle_later_plus_c0(n, excite, c0):
    response = run_bench("mash", mash_rows(n, 300, excite=excite), f"next_{excite}_{c0}", [f"+c0={c0}"])
    assert [r[2] - c0 * 4096 for r in response[:-1]] == [r[1] for r in response[1:]]
    assert len({r[1] for r in response}) > 3


@pytest.mark.parametrize("n", [24.37, 15.92, 20.001, 23.999])
def test_mash_mean_and_range(n):
    response = run_bench("mash", mash_rows(n, 6000), f"mean_{n}")
    moduli = np.array([r[0] for r in response[16:]])
    assert abs(moduli.mean() - n) < 2e-3
    assert moduli.min() >= int(n) - 1 and moduli.max() <= int(n) + 2
    if n % 1 > 0.05:
        assert moduli.min() == int(n) - 1 or moduli.max() == int(n) + 2


def test_mash_error_is_running_sum():
    n = 19.905
    response = run_bench("mash", mash_rows(n, 3000), "error")
    moduli = np.array([r[0] for r in response[1:]], dtype=float)
    error = np.array([r[1] for r in response[1:]], dtype=float) / FRACTION
    running = np.cumsum(moduli - n) + error[0] - (moduli[0] - n)
    assert np.max(np.abs(running - error)) < 1e-3
    assert np.max(np.abs(error)) <= 1.0
    assert abs(error.mean()) < 0.05


def test_mash_noise_is_high_pass():
    response = run_bench("mash", mash_rows(22.3141, 8192), "shape")
    moduli = np.array([r[0] for r in response[64:]], dtype=float)
    freq, power = signal.welch(moduli - moduli.mean(), nperseg=1024)
    low = power[(freq > 0.005) & (freq < 0.02)].mean()
    high = power[(freq > 0.3) & (freq < 0.5)].mean()
    assert high > 100 * low


def test_mash_excitation_at_integer_n():
    response = run_bench("mash", mash_rows(24.0, 64, excite=1), "excite")
    moduli = [r[0] for r in response[8:40]]
    offsets = sorted({m - 24 for m in moduli})
    assert offsets == [-1, 1]
    assert sum(m - 24 for m in moduli) == 0
    errors = [r[1] / FRACTION for r in response[8:40]]
    assert max(errors) <= 1.0 + 1e-5 and min(errors) >= -1.0 - 1e-5
    assert abs(np.mean(errors)) < 0.05


# triangle

def test_triangle_depth_and_period():
    n = 24.0
    n_raw = int(n * FRACTION)
    rows = [(0, n_raw)] * 4 + [(1, n_raw)] * 3300
    response = run_bench("triangle", rows, "spread")
    values = np.array([r[0] for r in response[4:]], dtype=float) / FRACTION
    slopes = [r[2] for r in response[4:]]
    assert values.argmin() == 799
    assert (n - values.min()) / n == pytest.approx(0.005, abs=2e-5)
    assert values[1599] == n and values[3199] == n
    assert np.allclose(values[:1600], values[1600:3200])
    assert slopes[0] == -1 and slopes[799] == -1 and slopes[800] == 1 and slopes[1599] == 1
    steps = np.diff(values[:1600])
    assert np.all(steps[:799] < 0) and np.all(steps[800:] > 0)


def test_triangle_off_holds_n():
    n_raw = int(16.25 * FRACTION)
    response = run_bench("triangle", [(0, n_raw)] * 50, "off")
    assert all(r[0] == n_raw and r[2] == 0 for r in response)


# loop filter

A = 8 / 64
KF = 48


def filter_reference(phi, k2, feed, preset):
    # H(z) = K2 (1 - a) / (1 - a z^-1) (Kf + 1 / (1 - z^-1)) plus the fed slope,
    # with the integral held inside the DAC range
    y = signal.lfilter([1 - A], [1, -A], phi)
    integral = float(preset)
    codes = []
    for value in y:
        integral = min(max(integral + k2 * value + feed, 0.0), 1024 - 2**-24)
        codes.append(min(max(np.floor(k2 * KF * value + integral + 0.5), 0), 1023))
    return np.array(codes)


def filter_rows(phi, k2, feed=0.0, preset=500, idle=3, g=32, over=None, hold=None):
    # phi enters as code/g less a target of 2 periods, with 1/g exact. An over-range row has no
    # code and the kind of its sign, +4 periods (2) or -4 (3), and may be held.
    reciprocal = (1 << 24) // g
    over = over or {}
    hold = hold or set()
    rows = [(0, preset, 0, 2 << 24, reciprocal, int(k2 * 2**20), 0, 1, 0)] * idle
    for k, value in enumerate(phi):
        code = 0 if k in over else int(round((value + 2.0) * g))
        kind = {4.0: 2, -4.0: 3}[over[k]] if k in over else 0
        rows.append((1, preset, code, 2 << 24, reciprocal, int(k2 * 2**20), int(feed * FRACTION), kind,
                     int(k in hold)))
    return rows


def filter_reference_held(phi, held, k2, feed, preset):
    # the reference above one sample at a time, with a held sample leaving the state and the code
    y, integral, code, codes = 0.0, float(preset), preset, []
    for value, skip in zip(phi, held):
        if not skip:
            y = A * y + (1 - A) * value
            integral = min(max(integral + k2 * y + feed, 0.0), 1024 - 2**-24)
            code = min(max(np.floor(k2 * KF * y + integral + 0.5), 0), 1023)
        codes.append(code)
    return np.array(codes)


@pytest.mark.parametrize("k2,step", [(0.2948, 0.5), (0.2948, -0.5), (1.1, 0.125)])
def test_filter_step_response(k2, step):
    phi = np.full(120, step)
    response = run_bench("filter", filter_rows(phi, k2), f"step_{k2}_{step}")
    codes = np.array([r[0] for r in response[3:]])
    expected = filter_reference(phi, int(k2 * 2**20) / 2**20, 0.0, 500)
    assert np.max(np.abs(codes - expected)) <= 1
    assert abs(codes[0] - 500) > 2


def test_filter_follows_a_changing_phase():
    k2 = 0.35
    phi = 0.6 * np.sin(np.arange(300) * 2 * np.pi / 37) + np.where(np.arange(300) > 150, -0.3, 0.2)
    phi = np.round(phi * 32) / 32
    response = run_bench("filter", filter_rows(phi, k2), "sine")
    codes = np.array([r[0] for r in response[3:]])
    expected = filter_reference(phi, int(k2 * 2**20) / 2**20, 0.0, 500)
    assert np.max(np.abs(codes - expected)) <= 1


def test_filter_feed_ramps_the_integral():
    feed = 0.25
    response = run_bench("filter", filter_rows(np.zeros(200), 0.3, feed=feed, preset=300, idle=2), "feed")
    codes = np.array([r[0] for r in response[2:]])
    assert np.max(np.abs(codes - np.round(300 + feed * np.arange(1, 201)))) <= 1


def test_filter_rails_without_windup():
    k2 = 0.5
    phi = np.array([2.0] * 100 + [-0.25] * 40)
    response = run_bench("filter", filter_rows(phi, k2, preset=1000, idle=2), "rails")
    codes = np.array([r[0] for r in response[2:]])
    assert codes.max() == 1023 and response[60][1] == 1
    # beyond a rail the output follows the unclamped integral for a cycle
    assert np.max(np.abs(codes - filter_reference(phi, k2, 0.0, 1000))) <= 2
    # a wound-up integral would hold the rail for about 400 cycles
    assert codes[105] < 1020


def test_filter_reference_holds_its_state():
    # the held reference against the plain one: a held sample drops out of the sequence
    phi = np.linspace(-0.5, 0.5, 50)
    held = np.zeros(50, bool)
    held[20] = True
    codes = filter_reference_held(phi, held, 0.3, 0.01, 500)
    plain = filter_reference(np.delete(phi, 20), 0.3, 0.01, 500)
    assert codes[20] == codes[19]
    assert np.array_equal(np.delete(codes, 20), plain)
    assert not np.array_equal(codes, filter_reference_held(phi, np.zeros(50, bool), 0.3, 0.01, 500))


def over_range_phase(cycles=160):
    phi = 0.4 * np.sin(np.arange(cycles) * 2 * np.pi / 41) + 0.1
    return np.round(phi * 32) / 32


@pytest.mark.parametrize("sign", [4.0, -4.0])
def test_filter_over_range_in_pull_in_enters_as_four_periods(sign):
    k2, feed = 0.35, 0.02
    phi = over_range_phase()
    rows = filter_rows(phi, k2, feed=feed, over={60: sign})
    response = run_bench("filter", rows, f"over_{sign}")
    codes = np.array([r[0] for r in response[3:]])
    entered = phi.copy()
    entered[60] = sign
    expected = filter_reference_held(entered, np.zeros(len(phi), bool), int(k2 * 2**20) / 2**20, feed, 500)
    assert np.max(np.abs(codes - expected)) <= 1
    # 4 periods move the code by about K2 (1 - a) (Kf + 1) 4 = 60 codes, in the reading's direction
    assert np.sign(codes[60] - codes[59]) == np.sign(sign)
    assert abs(codes[60] - codes[59]) > 40


def test_filter_holds_an_over_range_reading_in_lock():
    k2, feed = 0.35, 0.02
    phi = over_range_phase()
    over = {60: 4.0, 61: -4.0, 110: 4.0}
    rows = filter_rows(phi, k2, feed=feed, over=over, hold=set(over))
    response = run_bench("filter", rows, "held")
    codes = np.array([r[0] for r in response[3:]])
    held = np.isin(np.arange(len(phi)), list(over))
    expected = filter_reference_held(phi, held, int(k2 * 2**20) / 2**20, feed, 500)
    assert codes[60] == codes[59] and codes[61] == codes[59] and codes[110] == codes[109]
    assert np.max(np.abs(codes - expected)) <= 1
    # the held rows leave no trace: the rest follows the reference without them
    assert np.max(np.abs(np.delete(codes, list(over)) - filter_reference(
        np.delete(phi, list(over)), int(k2 * 2**20) / 2**20, feed, 500))) <= 1


def test_filter_hold_needs_run():
    # a hold outside run keeps the preset
    rows = filter_rows(np.zeros(4), 0.3, preset=321, idle=3)
    rows = [row[:8] + (1,) for row in rows[:3]] + rows[3:]
    response = run_bench("filter", rows, "hold_idle")
    assert [r[0] for r in response[:3]] == [321] * 3


# lock detector

PERIOD = 1 << 16


def lock_rows(values, valid=1, rail=0, lor=0, cycles=64, gain=1, skip=0):
    return [(1, int(round(v * PERIOD)), valid, rail, lor, cycles, gain, skip) for v in values]


def test_lock_after_the_configured_cycles():
    rows = [(0, 0, 0, 0, 0, 64, 1, 0)] * 2 + lock_rows([0.2] * 120)
    response = run_bench("lock", rows, "lock")
    first = next(i for i, r in enumerate(response) if r[0] == 1)
    # 16 cycles fill the mean, then 64 good cycles
    assert first - 2 == 16 + 64 - 1
    assert response[first][1] == 0 and response[first - 1][1] == 1


def test_lock_waits_for_the_gain():
    # the count runs while the gain settles, and lock follows the first settled cycle
    rows = lock_rows([0.0] * 100, cycles=20, gain=0) + lock_rows([0.0] * 40, cycles=20)
    response = run_bench("lock", rows, "gain")
    first = next(i for i, r in enumerate(response) if r[0] == 1)
    assert first == 100


def test_no_lock_at_a_rail():
    # the count restarts after the last cycle at a rail
    rows = lock_rows([0.0] * 60, rail=1, cycles=20) + lock_rows([0.0] * 40, cycles=20)
    response = run_bench("lock", rows, "rail_hold")
    assert all(r[0] == 0 for r in response[:60])
    first = next(i for i, r in enumerate(response) if r[0] == 1)
    assert first == 60 + 20 - 1


def test_lock_window_edges():
    inside = run_bench("lock", lock_rows([0.24] * 150, cycles=20), "inside")
    outside = run_bench("lock", lock_rows([0.26] * 150, cycles=20), "outside")
    negative = run_bench("lock", lock_rows([-0.26] * 150, cycles=20), "negative")
    assert inside[-1][0] == 1
    assert outside[-1][0] == 0 and negative[-1][0] == 0


def test_loss_after_four_cycles_beyond_half_period():
    base = lock_rows([0.0] * 60, cycles=16)
    three = run_bench("lock", base + lock_rows([0.6, -0.6, 0.6] + [0.0] * 5, cycles=16), "three")
    four = run_bench("lock", base + lock_rows([0.6, -0.6, 0.6, -0.6] + [0.0] * 5, cycles=16), "four")
    assert all(r[0] == 1 for r in three[60:])
    assert four[62][0] == 1 and four[63][0] == 0 and four[63][1] == 1


ALTERNATING = [0.6, 0.6, -0.6, -0.6]


def test_no_lock_while_every_sample_lies_beyond_half_a_period():
    # the 16-cycle mean of +0.6, +0.6, -0.6, -0.6 stays inside, and the bad count reaches four
    # before the good count would raise lock
    rows = lock_rows([0.0] * (16 + 58)) + lock_rows(ALTERNATING * 50)
    response = run_bench("lock", rows, "alternating_before")
    assert all(r[0] == 0 and r[1] == 1 for r in response)
    # the same rows inside the window raise lock, so the run above would have reached it
    inside = run_bench("lock", lock_rows([0.0] * (16 + 58)) + lock_rows([0.1, 0.1, -0.1, -0.1] * 50),
                       "alternating_inside")
    assert any(r[0] == 1 for r in inside)


def test_lock_falls_for_good_when_the_errors_begin_after_it():
    rows = lock_rows([0.0] * 100) + lock_rows(ALTERNATING * 50)
    response = run_bench("lock", rows, "alternating_after")
    assert response[99][0] == 1
    assert all(r[0] == 1 for r in response[100:103])
    assert all(r[0] == 0 and r[1] == 1 for r in response[103:])


def test_lock_returns_once_the_errors_end():
    rows = lock_rows([0.0] * 100) + lock_rows(ALTERNATING * 10) + lock_rows([0.0] * 100)
    response = run_bench("lock", rows, "alternating_cleared")
    assert all(r[0] == 0 for r in response[103:140])
    back = next(i for i in range(140, 240) if response[i][0] == 1)
    # 64 samples in a row inside half a period from the first clean one
    assert back - 140 == 64 - 1


def test_lock_kept_through_a_skipped_over_range_row():
    base = lock_rows([0.1] * 60, cycles=16)
    skipped = run_bench("lock", base + lock_rows([4.0], valid=0, cycles=16, skip=1)
                        + lock_rows([0.1] * 30, cycles=16), "skipped")
    counted = run_bench("lock", base + lock_rows([4.0], valid=0, cycles=16)
                        + lock_rows([0.1] * 30, cycles=16), "counted")
    assert all(r[0] == 1 and r[1] == 0 for r in skipped[40:])
    # the mean is kept, so the gain may go on adapting; an invalid row that is not skipped
    # clears the mean for 16 cycles
    assert all(r[2] == 1 for r in skipped[40:])
    assert all(r[2] == 0 for r in counted[60:77])


def test_loss_after_four_skipped_rows():
    base = lock_rows([0.0] * 60, cycles=16)
    three = run_bench("lock", base + lock_rows([4.0] * 3, valid=0, cycles=16, skip=1)
                      + lock_rows([0.0] * 5, cycles=16), "skip_three")
    four = run_bench("lock", base + lock_rows([-4.0] * 4, valid=0, cycles=16, skip=1)
                     + lock_rows([0.0] * 5, cycles=16), "skip_four")
    assert all(r[0] == 1 for r in three[40:])
    assert four[62][0] == 1 and four[63][0] == 0 and four[63][1] == 1


def test_loss_at_a_dac_rail():
    rows = lock_rows([0.0] * 60, cycles=16) + lock_rows([0.0], rail=1, cycles=16) + lock_rows([0.0] * 3, cycles=16)
    response = run_bench("lock", rows, "rail")
    assert response[59][0] == 1 and response[60][0] == 0 and response[60][1] == 1


def test_loss_of_reference_clears_lock_at_once():
    rows = lock_rows([0.0] * 60, cycles=16) + lock_rows([0.0], lor=1, cycles=16) + lock_rows([0.0] * 40, cycles=16)
    response = run_bench("lock", rows, "lor")
    assert response[59][0] == 1
    assert response[60][3] == 0 and response[60][4] == 1
    relock = next(i for i in range(61, 101) if response[i][0] == 1)
    assert relock - 60 >= 16


# cancellation and gain

def qnc_rows(g_true, g_start, errors, c0=2.0, settled=1, mismatch=1.0, offsets=None):
    rows = [(1, 0, int(g_start * PERIOD), int(c0 * 4096), 0, 0, 1, 0, 0, 0)]
    history = [0.0, 0.0]
    offsets = [0.0] * len(errors) if offsets is None else offsets
    for k, (e, offset) in enumerate(zip(errors, offsets)):
        used = history[-2]
        code = int(round(g_true * mismatch * (used + c0 + offset)))
        rows.append((0, 1, int(g_start * PERIOD), int(c0 * 4096), code, 1, 1, 0, settled,
                     int(round(e * FRACTION))))
        history.append(e)
    return rows


def mash_errors(n, cycles):
    response = run_bench("mash", mash_rows(n, cycles), f"errors_{n}")
    return [r[1] / FRACTION for r in response]


def test_qnc_uses_the_error_two_cycles_back():
    errors = mash_errors(23.37, 200)
    response = run_bench("qnc", qnc_rows(30.0, 30.0, errors, settled=0), "aligned")
    phi = np.array([r[0] for r in response[20:]]) / PERIOD
    assert np.max(np.abs(phi)) < 0.02
    used = np.array([r[1] for r in response[1:]]) / FRACTION
    assert np.allclose(used[2:], errors[:-2])


def test_qnc_one_cycle_slip_is_visible():
    errors = mash_errors(23.37, 200)
    rows = qnc_rows(30.0, 30.0, [0.0] + errors[:-1], settled=0)
    rows = [row[:9] + (int(round(e * FRACTION)),) for row, e in zip(rows, [0.0] + errors)]
    response = run_bench("qnc", rows, "slip")
    phi = np.array([r[0] for r in response[20:]]) / PERIOD
    assert np.std(phi) > 0.2


@pytest.mark.parametrize("g_start", [24.0, 36.0])
def test_qnc_gain_converges_from_both_sides(g_start):
    errors = mash_errors(23.37, 1500)
    response = run_bench("qnc", qnc_rows(30.0, g_start, errors), f"lms_{g_start}")
    gain = np.array([r[2] for r in response]) / PERIOD
    assert gain[1] == pytest.approx(g_start, abs=1e-3)
    assert gain[-1] == pytest.approx(30.0, rel=0.02)
    assert abs(gain[300] - 30.0) < abs(g_start - 30.0)


def test_qnc_gain_settles_only_near_the_true_gain():
    errors = mash_errors(23.37, 1500)
    response = run_bench("qnc", qnc_rows(30.0, 24.0, errors), "settle")
    gain = np.array([r[2] for r in response]) / PERIOD
    flag = np.array([r[3] for r in response])
    assert flag[0] == 0
    first = int(np.argmax(flag))
    assert flag[first] == 1 and abs(gain[first] / 30.0 - 1) < 0.02
    # the first windows at the larger step still move g by more than g/64
    assert first >= 128


def test_qnc_good_preset_settles_in_one_window():
    errors = mash_errors(23.37, 200)
    response = run_bench("qnc", qnc_rows(30.0, 30.0, errors), "good")
    flag = [r[3] for r in response]
    # the update takes each row a cycle after the reading, so the window closes a cycle later
    assert flag[65] == 0 and flag[69] == 1


def test_qnc_stored_settled_gain_starts_settled_at_the_normal_step():
    errors = mash_errors(23.37, 200)
    response = run_bench("qnc", qnc_rows(30.0, 24.0, errors), "stored", ["+preset_settled=1"])
    gain = np.array([r[2] for r in response]) / PERIOD
    flag = [r[3] for r in response]
    assert flag[1] == 1
    # at the normal step 40 updates close far less of the gap than the larger step's half
    assert 24.0 < gain[40] < 25.5


def test_qnc_first_updates_take_the_larger_step():
    errors = mash_errors(23.37, 200)
    response = run_bench("qnc", qnc_rows(30.0, 24.0, errors), "fast")
    gain = np.array([r[2] for r in response]) / PERIOD
    # from 20% low, 40 updates close more than 40% of the gap, over three times what the normal step does
    assert gain[40] > 26.6


def test_qnc_gain_holds_until_settled():
    errors = mash_errors(23.37, 400)
    response = run_bench("qnc", qnc_rows(30.0, 24.0, errors, settled=0), "hold")
    assert all(r[2] == 24 * PERIOD for r in response[1:])


def test_qnc_phase_scaled_by_gain():
    errors = [0.0] * 60
    response = run_bench("qnc", qnc_rows(30.0, 30.0, errors, c0=1.5, settled=0, mismatch=2.0), "scale")
    phi = np.array([r[0] for r in response[10:]]) / PERIOD
    assert np.allclose(phi, 1.5, atol=0.02)


def test_qnc_over_range_uses_the_sign():
    rows = qnc_rows(30.0, 30.0, [0.0] * 12, settled=0)
    rows[8] = rows[8][:5] + (0, 1, 1) + rows[8][8:]
    rows[10] = rows[10][:5] + (0, 0, 1) + rows[10][8:]
    response = run_bench("qnc", rows, "over")
    assert response[8][0] == 4 * PERIOD and response[10][0] == -4 * PERIOD


GAIN_MIN = 8 * PERIOD


def lms_reference(rows, response, law="difference", preset_settled=0, bridge=False):
    """Gain after each row from the bench's own phi and e_q rows, by the update's arithmetic. Each
    row is held a cycle before the update takes it. law "sign" is the update on e_q and phi
    themselves, and bridge takes differences across invalid rows and from the row before run."""
    gain, fast_left = GAIN_MIN, 256
    phi_row = phi_last = error_last = 0
    row_valid = row_used = error_negative = 0
    error_zero = 1
    phi_held = error_held = usable_held = settled_held = 0
    gains = []
    for row, (phi, error, _, _) in zip(rows, response):
        load, run, preset, _, _, valid, _, over, settled, _ = row
        usable = usable_held and abs(phi_held) < PERIOD
        if load:
            gain = max(preset, GAIN_MIN)
            fast_left = 0 if preset_settled else 256
            row_used = 0
            phi_last, error_last, row_valid = phi_row, error_held, usable
        else:
            if row_used and not error_zero:
                change = phi_row - phi_last if law == "difference" else phi_row
                octave = max([p - 19 for p in range(20, 24) if gain >> p & 1], default=0)
                residual = (change << (19 + octave)) >> (8 + (4 if fast_left else 6))
                gain = min(max(gain - residual if error_negative else gain + residual, GAIN_MIN), (1 << 24) - 1)
                fast_left = max(fast_left - 1, 0)

            if law == "difference":
                error_negative, error_zero = error_held < error_last, error_held == error_last
                row_used = usable and settled_held and (row_valid or bridge)
            else:
                error_negative, error_zero = error_held < 0, error_held == 0
                row_used = usable and settled_held
            phi_last, error_last, row_valid = phi_row, error_held, usable
            phi_row = ((phi_held >> 8) + 2048) % 4096 - 2048
        gains.append(gain)
        phi_held, error_held, settled_held = phi, error, settled
        usable_held = run and valid and not over
    return np.array(gains)


def integer_n_rows(offsets, g_true=48.0, hold=40):
    # e_q from the modulator at integer N with the excitation sequence, so o + 1, o, o - 1, o
    response = run_bench("mash", mash_rows(24.0, len(offsets), 1), "excited_24")
    errors = [r[1] / FRACTION for r in response]
    rows = qnc_rows(g_true, g_true, errors, offsets=offsets)
    return errors, [row[:8] + (int(k > hold),) + row[9:] for k, row in enumerate(rows)]


@pytest.mark.parametrize("direction", [1, -1])
def test_qnc_gain_ignores_a_phase_offset_at_integer_n(direction):
    offsets = direction * np.linspace(0.02, 0.10, 240)
    errors, rows = integer_n_rows(offsets)
    response = run_bench("qnc", rows, f"integer_{direction}", ["+preset_settled=1"])
    gain = np.array([r[2] for r in response])
    assert np.array_equal(gain, lms_reference(rows, response, preset_settled=1))

    # phi steps by 1/48 with the offset, and the old law integrates it with the mean sign of -1/2
    phi = np.array([r[0] for r in response]) / PERIOD
    codes = np.array([row[4] for row in rows[1:]])
    used = np.array([0.0, 0.0] + errors[:-2])
    assert np.allclose(phi[41:], (codes / 48.0 - used - 2.0)[40:], atol=1 / 256)
    assert np.mean(np.sign(errors[40:])) == pytest.approx(-0.5, abs=0.01)
    moved = (lms_reference(rows, response, law="sign", preset_settled=1)[-1] - 48 * PERIOD) / PERIOD
    expected = -0.5 * 2 ** -6 * 32 * np.sum(phi[41:-1])
    assert direction * expected < -2.0
    assert moved == pytest.approx(expected, rel=0.05)

    # the first differences see the offset only where phi's row steps, 2^-6 32 times each step
    steps = np.sum(np.abs(np.diff(np.array([r[0] >> 8 for r in response[41:]]))))
    assert 16 <= steps <= 32
    wander = np.max(np.abs(gain - 48 * PERIOD))
    assert wander <= steps * 2 ** -6 * 32 / 256 * PERIOD
    assert wander < 0.02 * abs(moved) * PERIOD


@pytest.mark.parametrize("kind, jump", [("over", 0.25), ("discarded", -0.25), ("start", 0.25)])
def test_qnc_difference_skips_the_row_after_a_gap(kind, jump):
    # a phase step hidden behind the gap would move g by 2^-6 G 0.25 if the rows around it formed
    # a difference
    errors = mash_errors(23.37, 160)
    gap = 100
    offsets = [0.0 if k < gap else jump for k in range(len(errors))]
    rows = qnc_rows(32.0, 32.0, errors, offsets=offsets)
    rows = [row[:8] + (int(k > 40),) + row[9:] for k, row in enumerate(rows)]
    if kind == "over":
        rows[gap] = rows[gap][:5] + (0, 1, 1) + rows[gap][8:]
    elif kind == "discarded":
        rows[gap] = rows[gap][:5] + (0, 1, 0) + rows[gap][8:]
    else:
        rows = [row[:1] + (int(k > gap),) + row[2:] for k, row in enumerate(rows)]
    plusargs = ["+preset_settled=1"]
    response = run_bench("qnc", rows, f"gap_{kind}", plusargs)
    gain = np.array([r[2] for r in response])
    assert np.array_equal(gain, lms_reference(rows, response, preset_settled=1))
    # a row reaches the gain three rows after its own, since the update holds it a cycle
    assert gain[gap + 3] == gain[gap + 2]
    assert gain[gap + 4] != gain[gap + 3]

    bridged = lms_reference(rows, response, preset_settled=1, bridge=True)
    assert abs(bridged[gap + 3] - bridged[gap + 2]) >= 2 ** -6 * 32 * abs(jump) * PERIOD * 0.8


# tdc target from ps to output periods

def target_periods(target_ps, n_raw):
    """c0 as the logic forms it: t times N cut to 16 fraction bits, times 2^37 / 320000 rounded up,
    rounded to 12 fraction bits and held at the top of its range."""
    if not 0 <= target_ps < 1 << 16 or not 0 <= n_raw < 1 << 29:
        raise ValueError("target or N out of range")
    scaled = target_ps * (n_raw >> 8) * 429497
    return min(((scaled >> 36) + 1) >> 1, 0xFFFF)


def test_target_reference_rounds_the_exact_value():
    assert target_periods(1900, 16 << 24) == 6226
    assert target_periods(1900, 24 << 24) == 9339
    assert target_periods(2000, 24 << 24) == 9830
    assert target_periods(0, 24 << 24) == 0
    for bad in [(1900, 1 << 29), (1 << 16, 24 << 24), (-1, 24 << 24)]:
        with pytest.raises(ValueError):
            target_periods(*bad)
    rng = np.random.default_rng(5)
    for target, n in zip(rng.integers(0, 12000, 300), rng.integers(8 << 24, 1 << 29, 300)):
        exact = target * n / 81920000
        if exact < 0xFFFF:
            assert abs(target_periods(int(target), int(n)) - exact) <= 0.75


def test_target_conversion_known_answers():
    # 1.9 ns is 1.52 periods at 0.8 GHz and 2.28 at 1.2 GHz, and a swapped or doubled factor misses
    pairs = [(1900, 16 << 24), (1900, 24 << 24), (2000, 24 << 24), (1900, int(23.99998 * FRACTION)),
             (0, 24 << 24), (1, 1), (65535, (1 << 29) - 1), (12499, 26 << 24), (12500, 26 << 24)]
    rng = np.random.default_rng(9)
    pairs += [(int(t), int(n)) for t, n in zip(rng.integers(500, 8000, 40), rng.integers(14 << 24, 27 << 24, 40))]
    response = run_bench("target", pairs, "known")
    assert [r[0] for r in response] == [target_periods(t, n) for t, n in pairs]
    assert response[0][0] == 6226 and response[1][0] == 9339 and response[6][0] == 0xFFFF
    # registered: taken at the edge and kept while the inputs move before the next one
    assert all(r[0] == r[1] for r in response)
