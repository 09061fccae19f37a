import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches" / "model"), str(ROOT / "benches"), str(ROOT)]

import loop_linear  # noqa: E402
import model  # noqa: E402
from scipy import signal  # noqa: E402
from loop_linear import LoopError  # noqa: E402

T_REF = 1 / loop_linear.F_REF


def second_order(damping, natural_hz):
    """Filter settings of a type-II loop far below the reference, where the discrete loop is the
    textbook one: wn^2 = K2 Kdco / T and 2 zeta wn = K2 Kdco Kf."""
    omega = 2 * math.pi * natural_hz
    numerator = omega ** 2 * T_REF
    return {"numerator_hz": numerator, "pole": 0.0, "zero": 2 * damping * omega / numerator,
            "latency": 0.0, "sample_s": 0.0}


def textbook(damping, natural_hz):
    """Peaking in dB and -3 dB point of (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    x = (math.sqrt(1 + 8 * damping ** 2) - 1) / (4 * damping ** 2)
    peak = (1 + 4 * damping ** 2 * x) / ((1 - x) ** 2 + 4 * damping ** 2 * x)
    b = 1 + 2 * damping ** 2
    return 10 * math.log10(peak), natural_hz * math.sqrt(b + math.sqrt(b ** 2 + 1))


def test_second_order_loop_gives_the_textbook_peaking():
    corner, peaking = loop_linear.figures(top_hz=0.5e6, **second_order(1 / math.sqrt(2), 20e3))
    expected_peaking, expected_corner = textbook(1 / math.sqrt(2), 20e3)
    assert expected_peaking == pytest.approx(2.09, abs=0.01)
    assert peaking == pytest.approx(expected_peaking, abs=0.02)
    assert corner == pytest.approx(expected_corner, rel=0.005)


def test_doubled_gain_raises_damping_and_bandwidth():
    loop = second_order(1 / math.sqrt(2), 20e3)
    corner, peaking = loop_linear.figures(top_hz=0.5e6, gain=2.0, **loop)
    expected_peaking, expected_corner = textbook(1.0, 20e3 * math.sqrt(2))
    assert expected_peaking == pytest.approx(1.25, abs=0.01)
    assert peaking == pytest.approx(expected_peaking, abs=0.02)
    assert corner == pytest.approx(expected_corner, rel=0.005)


def test_loop_as_built_from_the_rtl():
    pole, numerator = loop_linear.rtl_coefficients()
    rows = loop_linear.sweep(numerator, pole, loop_linear.ZERO)
    nominal = rows[1]
    assert nominal[0] == 0.0
    assert 0.9e6 < nominal[1] < 1.05e6 and 1.2 < nominal[2] < 1.8
    # lower gain, lower bandwidth and more peaking
    assert rows[0][1] < nominal[1] < rows[2][1]
    assert rows[0][2] > nominal[2] > rows[2][2]


def test_later_code_widens_and_peaks_more():
    # half a period either way moves the -3 dB point by about 5%
    pole, numerator = loop_linear.rtl_coefficients()
    loop = {"numerator_hz": numerator, "pole": pole, "zero": loop_linear.ZERO}
    built = loop_linear.figures(**loop)
    later = loop_linear.figures(latency=2.0, **loop)
    earlier = loop_linear.figures(latency=1.0, **loop)
    assert earlier[0] < built[0] / 1.04 and later[0] > built[0] * 1.04
    assert earlier[1] < built[1] - 0.03 and later[1] > built[1] + 0.03


def test_gain_update_without_mean_sign_leaves_the_loop_alone():
    pole, numerator = loop_linear.rtl_coefficients()
    loop = {"numerator_hz": numerator, "pole": pole, "zero": loop_linear.ZERO}
    update = loop_linear.gain_update(24, 30e-12, sign=0.0)
    freqs = np.geomspace(1e4, 5e6, 200)
    assert np.allclose(loop_linear.closed_loop(freqs, update=update, **loop), loop_linear.closed_loop(freqs, **loop),
                       rtol=1e-9, atol=1e-12)


def test_gain_update_at_integer_n():
    # at 24.9 ps and N 24, g is 33.5 and G 32: a step of 2^-6 32/33.5 and a target of 2.28 periods
    update = loop_linear.gain_update(24, 24.9e-12)
    assert update["step"] == pytest.approx(2 ** -6 * 32 / (1 / (24 * 50e6 * 24.9e-12)), rel=1e-9)
    assert update["target"] == pytest.approx(2.28, rel=1e-9)

    pole, numerator = loop_linear.rtl_coefficients()
    loop = {"numerator_hz": numerator, "pole": pole, "zero": loop_linear.ZERO}
    _, plain = loop_linear.figures(**loop)
    _, against = loop_linear.figures(update=update, **loop)
    _, along = loop_linear.figures(update={**update, "sign": 0.5}, **loop)
    _, doubled = loop_linear.figures(update={**update, "step": 2 * update["step"]}, **loop)
    assert against > plain + 1.5 and along < plain - 0.5
    assert doubled > against + 0.5


def detector(update, freq_hz):
    top, bottom = loop_linear.detector_polynomials(update)
    inverse = np.exp(-2j * np.pi * freq_hz / loop_linear.F_REF)
    return np.polyval(top[::-1], inverse) / np.polyval(bottom[::-1], inverse)


def test_detector_lag_of_each_law():
    # at the tt step the update on e_q and phi lags by 56 degrees at 125 kHz and by 29 at 250 kHz, and
    # at zero frequency reads m / (m + s c0) = 0.5 / (0.5 - 0.5 2.28). on first differences it reads
    # phi at zero frequency whatever the mean sign
    sign_law = loop_linear.gain_update(24, 24.9e-12)
    assert detector(sign_law, 0.0).real == pytest.approx(0.5 / (0.5 - 0.5 * 2.28), rel=1e-9)
    assert np.degrees(np.angle(detector(sign_law, 125e3))) == pytest.approx(-56.1, abs=0.5)
    assert np.degrees(np.angle(detector(sign_law, 250e3))) == pytest.approx(-29.4, abs=0.5)
    for sign in (-1.0, -0.5, 0.5, 1.0):
        difference = loop_linear.gain_update(24, 24.9e-12, sign=sign, magnitude=1.0, law="difference")
        assert detector(difference, 0.0) == pytest.approx(1.0, abs=1e-12)
        assert abs(np.degrees(np.angle(detector(difference, 125e3)))) < 1.5


def test_difference_update_at_integer_n_leaves_the_loop_alone():
    pole, numerator = loop_linear.rtl_coefficients()
    loop = {"numerator_hz": numerator, "pole": pole, "zero": loop_linear.ZERO}
    update = loop_linear.gain_update(24, 24.9e-12, sign=loop_linear.INTEGER_DIFFERENCE_SIGN,
                                     magnitude=loop_linear.INTEGER_DIFFERENCE_MAGNITUDE, law="difference")
    freqs = np.geomspace(1e4, 5e6, 200)
    assert np.allclose(loop_linear.closed_loop(freqs, update=update, **loop), loop_linear.closed_loop(freqs, **loop),
                       rtol=1e-9, atol=1e-12)


def test_difference_update_with_a_held_sign_scales_the_bandwidth():
    # a sign held at -1 reads phi's changes larger by b c0 / (b m) in the loop, so the -3 dB point
    # rises by about 5% and the peaking falls, and a sign held at +1 does the opposite
    pole, numerator = loop_linear.rtl_coefficients()
    loop = {"numerator_hz": numerator, "pole": pole, "zero": loop_linear.ZERO}
    corner, peaking = loop_linear.figures(**loop)
    below = loop_linear.gain_update(24, 24.9e-12, sign=-1.0, magnitude=1.0, law="difference")
    above = loop_linear.gain_update(24, 24.9e-12, sign=1.0, magnitude=1.0, law="difference")
    low_corner, low_peaking = loop_linear.figures(update=below, **loop)
    high_corner, high_peaking = loop_linear.figures(update=above, **loop)
    assert low_corner == pytest.approx(1.052 * corner, rel=0.01)
    assert high_corner == pytest.approx(0.952 * corner, rel=0.01)
    assert low_peaking < peaking < high_peaking < peaking + 0.1

    _, against = loop_linear.figures(update=loop_linear.gain_update(24, 24.9e-12), **loop)
    _, difference = loop_linear.figures(update={**below, "sign": -0.5}, **loop)
    assert against > peaking + 2.0 and abs(difference - peaking) < 0.05


def test_unknown_update_law_fails():
    with pytest.raises(LoopError, match="law"):
        loop_linear.gain_update(24, 24.9e-12, law="sum")
    with pytest.raises(LoopError, match="law"):
        loop_linear.detector_polynomials({**loop_linear.gain_update(24, 24.9e-12), "law": "sum"})


def test_model_bench_reads_the_linear_loop():
    # each tone from zero phase through the closed loop, read as the model bench reads its windows
    pole, numerator = loop_linear.rtl_coefficients()
    loop = {"numerator_hz": numerator, "pole": pole, "zero": loop_linear.ZERO}
    top, bottom = loop_linear.loop_polynomials(**loop)
    size = max(len(top), len(bottom))
    closed = np.pad(bottom, (0, size - len(bottom))) + np.pad(top, (0, size - len(top)))
    cycles = np.arange(model.SETTLE_CYCLES + 2 + model.MEASURE_CYCLES)
    window = slice(model.SETTLE_CYCLES + 2, None)
    gains = []
    for tone in model.TONES_HZ:
        reference = np.sin(2 * np.pi * tone * cycles * T_REF)
        output = signal.lfilter(top, closed, reference)
        gains.append(model.tone_gain(reference[window], output[window], tone))
    corner, peaking = model.bandwidth(model.TONES_HZ, gains)
    expected_corner, expected_peaking = loop_linear.figures(**loop)
    assert peaking == pytest.approx(expected_peaking, abs=0.05)
    assert corner == pytest.approx(expected_corner, rel=0.02)


def test_worst_takes_each_figure_in_either_order():
    rows = [(-0.2, 0.77e6, 1.7), (0.25, 1.22e6, 1.3)]
    assert loop_linear.worst(rows) == (1.7, 0.77e6, 1.22e6)
    assert loop_linear.worst(rows[::-1]) == (1.7, 0.77e6, 1.22e6)
    with pytest.raises(LoopError):
        loop_linear.worst([])


def test_unstable_loop_gives_no_figure():
    pole, numerator = loop_linear.rtl_coefficients()
    with pytest.raises(LoopError, match="unstable"):
        loop_linear.figures(numerator_hz=numerator * 40, pole=pole, zero=loop_linear.ZERO)


def test_response_without_a_crossing_gives_no_figure():
    with pytest.raises(LoopError, match="-3 dB"):
        loop_linear.figures(top_hz=30e3, **second_order(1 / math.sqrt(2), 20e3))


@pytest.mark.parametrize("bad", [{"numerator_hz": 0.0}, {"pole": 1.0}, {"zero": -1.0}, {"gain": 0.0},
                                 {"latency": 0.05}])
def test_settings_out_of_range_fail(bad):
    loop = {"numerator_hz": 83000.0, "pole": 0.125, "zero": 48.0, **bad}
    with pytest.raises(LoopError):
        loop_linear.closed_loop([1e5], **loop)


def test_rtl_without_coefficients_fails(tmp_path):
    with pytest.raises(LoopError, match="no file"):
        loop_linear.rtl_coefficients(tmp_path)
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "loop_filter.sv").write_text("localparam int POLES = 8;\n")
    (tmp_path / "rtl" / "devspread_ctrl.sv").write_text("localparam logic [37:0] K2_NUMERATOR = 38'd83000 << 20;\n")
    with pytest.raises(LoopError, match="POLE"):
        loop_linear.rtl_coefficients(tmp_path)
    (tmp_path / "rtl" / "loop_filter.sv").write_text("localparam int POLE = 16;\n")
    assert loop_linear.rtl_coefficients(tmp_path) == (0.25, 83000.0)


def test_command_reports_both_loops(capsys):
    assert loop_linear.main([]) == 0
    text = capsys.readouterr().out
    assert "filter gain +0%: bw_mhz" in text and "with gain update gain +0%: bw_mhz" in text
    assert "with differences gain +0%: bw_mhz = 0.9600, peaking_db = 1.466" in text
