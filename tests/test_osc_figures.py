import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "osc"))
sys.path.insert(0, str(ROOT))
import osc_figures  # noqa: E402
from measure.waveform import crossings  # noqa: E402
from osc_figures import MeasureError, coverage, prescaler_miscounts, ring_frequency  # noqa: E402

VDD = 1.8


def square(t, frequency, duty=0.5, delay=0.0, rise=20e-12):
    phase = ((t - delay) * frequency) % 1.0
    high = np.clip(phase / (rise * frequency), 0, 1) * (phase < duty)
    fall = np.clip(1 - (phase - duty) / (rise * frequency), 0, 1) * (phase >= duty)
    return VDD * (high + fall)


def divided(t, ring_frequency_hz, ratio, delay=150e-12):
    ring_edges = np.arange(0, t[-1], 1 / ring_frequency_hz)
    output = np.zeros_like(t)
    state = 0.0
    for count, edge in enumerate(ring_edges):
        if count % (ratio / 2) == 0:
            state = VDD - state
            output[t >= edge + delay] = state
    return output


def test_frequency_known_answer():
    t = np.arange(0, 60e-9, 5e-12)
    frequency = ring_frequency(t, square(t, 1.234e9), VDD / 2, 10e-9)
    assert frequency == pytest.approx(1.234e9, rel=1e-3)


def test_frequency_ignores_edges_before_settling():
    t = np.arange(0, 60e-9, 5e-12)
    v = np.where(t < 20e-9, square(t, 0.6e9), square(t, 1.5e9))
    assert ring_frequency(t, v, VDD / 2, 21e-9) == pytest.approx(1.5e9, rel=1e-3)


def test_frequency_is_taken_at_the_end():
    t = np.arange(0, 80e-9, 5e-12)
    v = np.where(t < 40e-9, square(t, 1.0e9), square(t, 1.5e9))
    assert ring_frequency(t, v, VDD / 2, 5e-9) == pytest.approx(1.5e9, rel=1e-3)


def test_rise_and_fall_are_told_apart():
    t = np.arange(0, 10e-9, 1e-12)
    v = square(t, 0.5e9, duty=0.3, delay=0.1e-9)
    rise = crossings(t, v, VDD / 2, "rise")
    fall = crossings(t, v, VDD / 2, "fall")
    assert rise[0] == pytest.approx(0.11e-9, abs=2e-12)
    assert fall[0] - rise[0] == pytest.approx(0.6e-9, abs=2e-12)


def test_too_few_cycles_fail():
    t = np.arange(0, 20e-9, 5e-12)
    with pytest.raises(MeasureError):
        ring_frequency(t, square(t, 0.8e9), VDD / 2, 5e-9)


def test_prescaler_exact_division_counts_zero():
    t = np.arange(0, 120e-9, 5e-12)
    ring = square(t, 1.6e9)
    assert prescaler_miscounts(t, ring, divided(t, 1.6e9, 16), VDD / 2, 10e-9) == 0


# after 10 ns, dividing by 14 leaves 11 whole periods rise to rise and 12 fall to fall, and dividing
# by 18 leaves 9 of each; every period is 2 ring periods off
@pytest.mark.parametrize("ratio, miscounts", [(14, 46), (18, 36)])
def test_prescaler_wrong_ratio_is_counted(ratio, miscounts):
    t = np.arange(0, 120e-9, 5e-12)
    ring = square(t, 1.6e9)
    assert prescaler_miscounts(t, ring, divided(t, 1.6e9, ratio), VDD / 2, 10e-9) == miscounts


def test_prescaler_period_from_fall_to_fall():
    # one whole period after the start, between falling edges only
    t = np.arange(0, 40e-9, 5e-12)
    ring = square(t, 1.6e9)
    prescaled = divided(t, 1.6e9, 16)
    rises = crossings(t, prescaled, VDD / 2, "rise")
    falls = crossings(t, prescaled, VDD / 2, "fall")
    start = rises[0] + 1e-12
    end = falls[falls > start][1] + 0.3e-9
    keep = t < end
    assert len(rises[(rises >= start) & (rises < end)]) == 1
    assert prescaler_miscounts(t[keep], ring[keep], prescaled[keep], VDD / 2, start) == 0


def test_prescaler_short_period_in_either_edge_is_counted():
    t = np.arange(0, 80e-9, 5e-12)
    ring = square(t, 1.6e9)
    ring_edges = crossings(t, ring, VDD / 2, "rise")
    # high for 8 ring periods, then low for 7: every period counts 15, rise to rise and fall to fall
    levels = np.zeros_like(t)
    edge, high = 0, True
    while edge < len(ring_edges):
        span = 8 if high else 7
        stop = ring_edges[edge + span] if edge + span < len(ring_edges) else t[-1] + 1
        levels[(t >= ring_edges[edge] + 0.1e-9) & (t < stop + 0.1e-9)] = VDD if high else 0
        edge += span
        high = not high
    # 8 rises from 9.5 ns and 8 falls from 5.1 ns, 7 periods of each
    assert prescaler_miscounts(t, ring, levels, VDD / 2, 5e-9) == 14


def test_prescaler_without_a_whole_period_fails():
    t = np.arange(0, 40e-9, 5e-12)
    ring = square(t, 1.6e9)
    prescaled = divided(t, 1.6e9, 16)
    rises = crossings(t, prescaled, VDD / 2, "rise")
    falls = crossings(t, prescaled, VDD / 2, "fall")
    start = rises[0] + 1e-12
    end = falls[falls > start][0] + 0.3e-9
    keep = t < end
    with pytest.raises(MeasureError):
        prescaler_miscounts(t[keep], ring[keep], prescaled[keep], VDD / 2, start)


def test_prescaler_that_stops_fails():
    t = np.arange(0, 120e-9, 5e-12)
    with pytest.raises(MeasureError):
        prescaler_miscounts(t, square(t, 1.6e9), np.zeros_like(t), VDD / 2, 10e-9)


def test_coverage_known_answer():
    bands = {0: (1.5e9, 2.0e9), 1: (1.2e9, 1.6e9), 2: (1.0e9, 1.3e9)}
    low, high, overlap = coverage(bands)
    assert (low, high) == (1.0e9, 2.0e9)
    assert overlap == pytest.approx(100 * 0.1 / 0.5)


def test_coverage_picks_least_overlap_in_either_order():
    first_worst = {0: (1.5e9, 2.0e9), 1: (1.45e9, 1.55e9), 2: (1.0e9, 1.5e9)}
    last_worst = {0: (1.5e9, 2.0e9), 1: (1.1e9, 1.6e9), 2: (0.7e9, 1.15e9)}
    assert coverage(first_worst)[2] == pytest.approx(100 * 0.05 / 0.5)
    assert coverage(last_worst)[2] == pytest.approx(100 * 0.05 / 0.5)


def test_coverage_code_order_does_not_matter():
    forward = {0: (1.5e9, 2.0e9), 1: (1.2e9, 1.6e9)}
    reversed_codes = {0: (2.0e9, 1.5e9), 1: (1.6e9, 1.2e9)}
    assert coverage(forward) == coverage(reversed_codes)


def test_gap_is_negative_and_not_covered():
    bands = {0: (1.5e9, 2.0e9), 1: (1.0e9, 1.4e9), 2: (0.8e9, 1.1e9)}
    low, high, overlap = coverage(bands)
    assert overlap < 0
    assert (low, high) == (0.8e9, 1.4e9)


def test_coverage_needs_numbered_bands():
    with pytest.raises(MeasureError):
        coverage({0: (1.5e9, 2.0e9), 2: (1.0e9, 1.6e9)})


def write_run(folder, frequency_for, stop=140e-9):
    t = np.arange(0, stop, 10e-12)
    for band in range(osc_figures.BANDS):
        frequency = frequency_for(band, 0)
        np.savetxt(folder / f"osc_band{band}_code0.txt", np.column_stack([t, square(t, frequency)]))
        frequency = frequency_for(band, 1023)
        table = np.column_stack([t, square(t, frequency), t, divided(t, frequency, 16)])
        np.savetxt(folder / f"osc_band{band}_code1023.txt", table)


def plan(band, code):
    return 1.75e9 / (1 + 0.15 * band) * (0.8 if code == 0 else 1.0)


def test_main_prints_every_figure(tmp_path, capsys):
    write_run(tmp_path, plan)
    assert osc_figures.main([str(tmp_path), "--vdd", "1.8", "--settle", "5e-9"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["band0_f1023_ghz"]) == pytest.approx(1.75, abs=2e-3)
    assert float(lines["band15_f0_ghz"]) == pytest.approx(0.8 * 1.75 / 3.25, abs=2e-3)
    assert float(lines["f_low_ghz"]) == pytest.approx(0.8 * 1.75 / 3.25, abs=2e-3)
    assert float(lines["f_high_ghz"]) == pytest.approx(1.75, abs=2e-3)
    assert int(lines["prescaler_miscounts"]) == 0
    assert len(lines) == 2 * osc_figures.BANDS + 4


def test_top_code_frequency_after_its_own_settling(tmp_path, capsys):
    # code 1023 runs 10% slow until 30 ns
    write_run(tmp_path, plan, stop=80e-9)
    t = np.arange(0, 80e-9, 10e-12)
    for band in range(osc_figures.BANDS):
        frequency = plan(band, 1023)
        ring = np.where(t < 30e-9, square(t, 0.9 * frequency), square(t, frequency))
        table = np.column_stack([t, ring, t, divided(t, frequency, 16)])
        np.savetxt(tmp_path / f"osc_band{band}_code1023.txt", table)
    bands, _ = osc_figures.measure(tmp_path, 1.8, 5e-9, 31e-9)
    assert bands[15][1] == pytest.approx(plan(15, 1023), rel=1e-3)
    assert bands[15][0] == pytest.approx(plan(15, 0), rel=1e-3)

    # too few cycles after the top code's settling fail, although code 0 has enough after its own
    assert osc_figures.main([str(tmp_path), "--vdd", "1.8", "--settle", "5e-9", "--top-settle", "60e-9"]) == 1
    assert "f_high_ghz" not in capsys.readouterr().out


def test_missing_run_fails(tmp_path, capsys):
    write_run(tmp_path, plan)
    (tmp_path / "osc_band7_code1023.txt").unlink()
    assert osc_figures.main([str(tmp_path), "--vdd", "1.8", "--settle", "5e-9"]) == 1
    assert "f_low_ghz" not in capsys.readouterr().out


def test_garbled_run_fails(tmp_path, capsys):
    write_run(tmp_path, plan)
    (tmp_path / "osc_band3_code0.txt").write_text("time v(ring_out)\n1e-9 nan x\n")
    assert osc_figures.main([str(tmp_path), "--vdd", "1.8", "--settle", "5e-9"]) == 1
    assert capsys.readouterr().out == ""


def test_slope_known_answer_and_sign():
    codes = [480, 512, 544, 576]
    rising = [1.2e9 + 300e3 * (code - 512) for code in codes]
    assert osc_figures.code_slope(codes, rising) == pytest.approx(300e3)
    assert osc_figures.code_slope(codes, rising[::-1]) == pytest.approx(-300e3)


def test_slope_needs_two_codes():
    with pytest.raises(MeasureError):
        osc_figures.code_slope([512, 512], [1.2e9, 1.2e9])


def test_slope_run_reads_currents(tmp_path, capsys):
    t = np.arange(0, 60e-9, 5e-12)
    lines = []
    for code, frequency in ((512, 1.2e9), (576, 1.2192e9)):
        np.savetxt(tmp_path / f"slope_code{code}.txt", np.column_stack([t, square(t, frequency)]))
        lines.append(f"code{code} supply_current -2.0e-03")
    (tmp_path / "slope_current.txt").write_text("\n".join(lines) + "\n")
    assert osc_figures.main([str(tmp_path), "--vdd", "1.8", "--settle", "5e-9", "--slope"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["slope_khz_per_lsb"]) == pytest.approx(300.0, rel=0.01)
    assert float(printed["code512_dco_power_mw"]) == pytest.approx(3.6)


def test_slope_run_with_garbled_current_fails(tmp_path):
    t = np.arange(0, 60e-9, 5e-12)
    np.savetxt(tmp_path / "slope_code512.txt", np.column_stack([t, square(t, 1.2e9)]))
    (tmp_path / "slope_current.txt").write_text("code512 supply_current\n")
    assert osc_figures.main([str(tmp_path), "--vdd", "1.8", "--settle", "5e-9", "--slope"]) == 1


def solution_log(*tables):
    text = ["Note: Starting true gmin stepping", ""]
    for table in tables:
        text += ["Initial Transient Solution", "--------------------------", "", "Node" + " " * 35 + "Voltage",
                 "----" + " " * 35 + "-------"]
        text += [f"{node:<40}{value}" for node, value in table.items()]
        text += ["vsupply#branch                      -0.00369", "", "", "No. of Data Rows : 3"]
    return "\n".join(text) + "\n"


def test_initial_solutions_in_order():
    low = {"vdd": "1.8", "xdco.iring": "1.14515", "xdco.n2": "1.26"}
    high = {"vdd": "1.8", "xdco.iring": "1.23", "xdco.n2": "1.26"}
    solutions = osc_figures.initial_solutions(solution_log(low, high))
    assert [s["xdco.iring"] for s in solutions] == [1.14515, 1.23]
    assert all("vsupply#branch" not in s for s in solutions)


def test_nodesets_written_for_each_code(tmp_path):
    log = tmp_path / "op.log"
    log.write_text(solution_log({"vdd": "1.8", "xdco.iring": "1.1"}, {"vdd": "1.8", "xdco.iring": "1.3"}))
    osc_figures.write_nodesets(log, tmp_path)
    assert (tmp_path / "osc_held_code0.spice").read_text().splitlines()[1] == ".nodeset v(xdco.iring)=1.1"
    assert (tmp_path / "osc_held_code1023.spice").read_text().splitlines()[1] == ".nodeset v(xdco.iring)=1.3"


def test_missing_solution_fails(tmp_path, capsys):
    log = tmp_path / "op.log"
    log.write_text(solution_log({"vdd": "1.8", "xdco.iring": "1.1"}))
    assert osc_figures.main([str(tmp_path), "--nodesets", str(log)]) == 1
    assert not (tmp_path / "osc_held_code0.spice").exists()


def test_garbled_solution_fails(tmp_path):
    log = tmp_path / "op.log"
    log.write_text(solution_log({"vdd": "1.8", "xdco.iring": "nan"}, {"vdd": "1.8", "xdco.iring": "1.3"}))
    assert osc_figures.main([str(tmp_path), "--nodesets", str(log)]) == 1
    log.write_text(solution_log({"vdd": "1.8", "xdco.iring": "1.1 V"}, {"vdd": "1.8"}))
    assert osc_figures.main([str(tmp_path), "--nodesets", str(log)]) == 1


def test_absent_log_fails(tmp_path):
    assert osc_figures.main([str(tmp_path), "--nodesets", str(tmp_path / "absent.log")]) == 1


def test_band_lines_are_not_seeded(tmp_path):
    log = tmp_path / "op.log"
    solution = {"vdd": "1.8", "band2_source": "0", "b2": "5e-09", "xdco.xbank.switch2_1": "0", "byp": "1.8"}
    log.write_text(solution_log(solution))
    assert osc_figures.main([str(tmp_path), "--nodesets", str(log), "--codes", "1023"]) == 0
    seeded = [line.split("(")[1].split(")")[0] for line in (tmp_path / "osc_held_code1023.spice").read_text().splitlines()]
    assert seeded == ["vdd", "xdco.xbank.switch2_1", "byp"]
    assert not (tmp_path / "osc_held_code0.spice").exists()


def test_one_code_needs_exactly_one_solution(tmp_path):
    log = tmp_path / "op.log"
    log.write_text(solution_log({"vdd": "1.8"}, {"vdd": "1.8"}))
    assert osc_figures.main([str(tmp_path), "--nodesets", str(log), "--codes", "0"]) == 1


def toggled(t, ring_edges, span, delay):
    """Output that toggles `delay(k)` after every `span`-th ring edge, k counting the toggles."""
    output = np.zeros_like(t)
    state = 0.0
    for k, edge in enumerate(ring_edges[::span]):
        state = VDD - state
        output[t >= edge + delay(k)] = state
    return output


def test_prescaler_delay_near_a_ring_period_is_no_miscount():
    # each output edge lands 3 ps either side of a ring edge, which counting ring edges reads as 15 and 17
    t = np.arange(0, 120e-9, 1e-12)
    ring = square(t, 1.6e9)
    ring_edges = crossings(t, ring, VDD / 2, "rise")
    prescaled = toggled(t, ring_edges, 8, lambda k: 1 / 1.6e9 + (3e-12 if k % 4 < 2 else -3e-12))
    rises = crossings(t, prescaled, VDD / 2, "rise")
    counted = np.diff(np.searchsorted(ring_edges, rises[rises >= 10e-9]))
    assert set(counted) == {15, 17}
    assert prescaler_miscounts(t, ring, prescaled, VDD / 2, 10e-9) == 0


def test_prescaler_missed_edge_near_a_ring_period_is_counted():
    t = np.arange(0, 120e-9, 1e-12)
    ring = square(t, 1.6e9)
    ring_edges = crossings(t, ring, VDD / 2, "rise")
    edges = np.concatenate([ring_edges[:40:8], ring_edges[41::8]])
    output = np.zeros_like(t)
    state = 0.0
    for edge in edges:
        state = VDD - state
        output[t >= edge + 1 / 1.6e9 - 3e-12] = state
    # one half period of 9 ring periods: the two periods across it count 17
    assert prescaler_miscounts(t, ring, output, VDD / 2, 10e-9) == 2
