"""Testbench of the gated-ring TDC: reference through 50 ohm, divider edge delayed by a set interval."""
import argparse
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tdc_measure as tm

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
STDCELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PERIOD = 20e-9
FIRST = 6e-9
WARMUP = 4
OUTPUTS = [f"s{k}" for k in range(15)] + [f"q{k}" for k in range(5)] + ["sign", "over"]
RING = [f"xtdc.r{k}" for k in range(15)]
HOLD_LIMIT = 0.05
SHAPING_READINGS = 128
# threshold probes: one switch device of each type with its source on the rail, as a switch sees at restart
PROBES = ("xprobe_n.msky130_fd_pr__nfet_01v8", "xprobe_p.msky130_fd_pr__pfet_01v8_hvt")
PROBE_DEVICES = ("sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2", "sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2")
SOLVER = "method=trap klu"
# 1 Tohm from every node lets the operating point converge by gmin stepping and costs a held node under 1 mV
TOLERANCES = "rshunt=1e12"
# the pacers set the step from the reference edge to after the stop, so the rest of the hold takes long steps;
# 16 readings gave 0.03 steps rms of unshaped error with a 1 ns or a 100 ps maximum step, 0.02 with 9.7 ps
MAX_STEP = 1e-9
PACE = 18e9
# the pacer runs from before en rises at ff to after it falls at ss, timed from the reference source
PACE_FROM = 0.6e-9
PACE_UNTIL = 1.3e-9
# a slower lead-in across the receiver's edge, which long steps misplaced by about 20 ps and by up to 9 ps rms at ss
LEAD = 4e9
LEAD_FROM = -0.15e-9


def sweep_intervals():
    """Warm-up, a 37 ps sweep from 0.5 to 6 ns, a few div-first windows, then the over-range cases."""
    warm = [2e-9] * WARMUP
    sweep = list(np.arange(0.5e-9, 6.0e-9, 37e-12))
    early = [-0.6e-9, -1.5e-9, -2.4e-9, 2e-9]
    over = [9e-9, 2e-9, 12e-9, 2e-9, 15e-9, 2e-9, 2e-9]
    return warm + sweep + early + over


def short_intervals():
    """A quick check: a coarse sweep and the over-range cases."""
    return [2e-9] * WARMUP + list(np.arange(0.5e-9, 6.0e-9, 0.61e-9)) + [-1.5e-9, 2e-9, 9e-9, 2e-9, 15e-9, 2e-9]


def tiny_intervals():
    """Edges only: a few ordinary windows for the gate timing."""
    return [2e-9] * WARMUP + [1.3e-9, 2.6e-9, 3.1e-9, 1.7e-9]


def ramp_intervals(cycles=256):
    """Slow ramp for the step and shaping figures, 3 ps a cycle from 1.5 ns, clear of the dead zone.

    A fixed-seed dither of up to 40 ps keeps a plain ramp from locking the quantization error into tones,
    which move the fitted slope by up to 10 dB per decade as the step changes over corners.
    """
    warm = [2e-9] * WARMUP
    dither = np.random.default_rng(1).uniform(0, 40e-12, cycles)
    return warm + list(1.5e-9 + np.arange(cycles) * 3e-12 + dither)


def pwl_edges(times, rise, high):
    points = ["0 0"]
    for t, width in times:
        points += [f"{t:.6e} 0", f"{t + rise:.6e} {{vdd}}", f"{t + width:.6e} {{vdd}}", f"{t + width + rise:.6e} 0"]
    return " ".join(points)


def pacer_lines(frequency, refs, intervals, until=None):
    """A node swinging at frequency from each reference edge until the ring has stopped, off the circuit.

    It holds the time step near a tenth of its period around the switch edges and while the ring runs,
    and lets it grow during the hold, because ngspice has a single maximum step for the whole run.
    """
    if not frequency:
        return []
    until = PACE_UNTIL if until is None else until
    spans = [(t + PACE_FROM, max(d, 0) + until - PACE_FROM) for t, d in zip(refs, intervals)]
    leads = [(t + LEAD_FROM, PACE_FROM - LEAD_FROM + 50e-12) for t in refs]

    def gate(windows):
        return " ".join(p.replace("{vdd}", "1") for p in pwl_edges(windows, 50e-12, None).split(" "))

    return ["* time-step pacer",
            f"vpace_gate pace_gate 0 pwl({gate(spans)})",
            f"vpace_lead pace_lead 0 pwl({gate(leads)})",
            f"bpace pace 0 v = sin({2 * np.pi * frequency:.6e} * time) * v(pace_gate)"
            f" + sin({2 * np.pi * LEAD:.6e} * time) * v(pace_lead)",
            "cpace pace 0 1p", ""]


def start_levels():
    """Ring state just after r0 rises, with stage 1 next to flip: one travelling edge."""
    return [1] + [k % 2 for k in range(1, len(RING))]


def write_deck(path, header, netlist, intervals, step_out, vdd, capture=False, max_step=MAX_STEP,
               options=f"{SOLVER} {TOLERANCES}", raw=False, pace=PACE, pace_until=None, duty=0.5):
    if not 0.2 <= duty <= 0.8:
        raise ValueError(f"reference duty {duty} outside 0.2 to 0.8")
    refs = [FIRST + k * PERIOD for k in range(len(intervals))]
    stop = refs[-1] + PERIOD + 25e-9
    # 0.5 ns 10-90% is 0.625 ns end to end
    ref_pwl = pwl_edges([(t, PERIOD * duty) for t in refs], 0.625e-9, None)
    div_pwl = pwl_edges([(t + d, 4e-9) for t, d in zip(refs, intervals)], 0.1e-9, None)
    lines = [
        "* gated-ring tdc bench",
        f".include {os.path.abspath(header)}",
        f".include {STDCELLS}",
        f".include {os.path.abspath(netlist)}",
        f".include {ROOT}/circuits/tdc.spice",
        "",
        "vbench vdd_bench 0 {vdd}",
        "vreceiver vdd_rx 0 {vdd}",
        "vtdc vdd_tdc 0 {vdd}",
        "",
        "* reference through 50 ohm",
        f"vrefsource refsource 0 pwl({ref_pwl})",
        "rrefsource refsource ref_in 50",
        "cw_ref_in ref_in 0 50f",
        "xreceiver ref_in ref_clk vdd_rx 0 ref_receiver",
        "cw_ref_clk ref_clk 0 20f",
        "xlogicclock ref_clk 0 0 vdd_bench vdd_bench logic_clk sky130_fd_sc_hd__buf_2",
        "xreadclock logic_clk 0 0 vdd_bench vdd_bench read_clk sky130_fd_sc_hd__clkinv_2",
        "",
        "* divider edge through a resistor into a kit buffer",
        f"vdivsource divsource 0 pwl({div_pwl})",
        "rdivsource divsource div_in 1k",
        "xdivbuffer div_in 0 0 vdd_bench vdd_bench div sky130_fd_sc_hd__buf_2",
        "cw_div div 0 10f",
        "",
        "xtdc ref_clk div " + " ".join(OUTPUTS) + " vdd_tdc 0 tdc",
        "",
        *pacer_lines(pace, refs, intervals, pace_until),
        "* switch threshold probes, biased at mid-rail gate and drain",
        "vprobe probe_mid 0 {vdd/2}",
        f"xprobe_n probe_mid probe_mid 0 0 {PROBE_DEVICES[0]}",
        f"xprobe_p probe_mid probe_mid vdd_bench vdd_bench {PROBE_DEVICES[1]}",
        "",
        "* the operating point of a held ring is no ring state, so the ring starts from one with a single edge",
        ".ic " + " ".join(f"v({node})={vdd * level:g}" for node, level in zip(RING, start_levels())),
        "",
        "* logic inputs, captured on the falling edge of ref_clk",
    ]
    for name in OUTPUTS:
        if capture:
            lines.append(f"xcapture_{name} read_clk {name} 0 0 vdd_bench vdd_bench read_{name} sky130_fd_sc_hd__dfxtp_1")
        else:
            lines.append(f"xload_{name} {name} 0 0 vdd_bench vdd_bench read_{name} sky130_fd_sc_hd__inv_1")
        lines.append(f"cw_{name} {name} 0 5f")
    saved = ["v(ref_clk)", "v(read_clk)", "v(div)", "v(xtdc.en)"] + [f"v({n})" for n in OUTPUTS + RING]
    lines += [
        "",
        f".options {options.strip()}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran {step_out:.3e} {stop:.6e} 0 {max_step:.3e}",
        "* the probes sit at a fixed bias, so their values at the last time point are their thresholds",
        f"let vth_n = @m.{PROBES[0]}[vth]",
        f"let vth_p = @m.{PROBES[1]}[vth]",
        "print vth_n vth_p",
        "meas tran q_rx integ i(vreceiver) from=20n to=" + f"{stop - 5e-9:.6e}",
        "meas tran q_tdc integ i(vtdc) from=20n to=" + f"{stop - 5e-9:.6e}",
        f"let p_rx_mw = -q_rx * {vdd} / {stop - 25e-9:.6e} * 1e3",
        f"let p_tdc_mw = -q_tdc * {vdd} / {stop - 25e-9:.6e} * 1e3",
        "print p_rx_mw p_tdc_mw",
        "wrdata fine.txt v(div) v(xtdc.en) v(xtdc.xwindow.alive) v(ref_clk) v(xtdc.en_b)",
        "" if raw else "linearize " + " ".join(saved),
        "wrdata samples.txt " + " ".join(saved),
        "echo bench done",
        ".endc",
        ".end",
    ]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return refs


crossings = tm.crossings


def analyse(run, refs, intervals, vdd, ring_nodes=True):
    """Decode each reading at the read edge; hold drift of the ring nodes until the next window."""
    data = np.loadtxt(os.path.join(run, "samples.txt"))
    if data.ndim != 2 or data.shape[0] < 100:
        raise tm.DecodeError("no samples written")
    names = ["ref_clk", "read_clk", "div", "en"] + OUTPUTS + (RING if ring_nodes else [])
    if data.shape[1] != len(names) + 1:
        raise tm.DecodeError(f"samples hold {data.shape[1]} columns, expected {len(names) + 1}")
    t = data[:, 0]
    col = {n: data[:, 1 + i] for i, n in enumerate(names)}
    half = vdd / 2

    def reading(names_, when):
        v = np.array([np.interp(when, t, col[n]) for n in names_])
        return (v > half).astype(int), int((np.abs(v - half) < 0.25 * vdd).sum())

    reads = crossings(t, col["read_clk"], half)
    phases, signs, overs, drift, marginal = [], [], [], [], 0
    for k, ref in enumerate(refs):
        after = reads[(reads > ref) & (reads < ref + PERIOD)]
        if after.size != 1:
            raise tm.DecodeError(f"cycle {k}: {after.size} read edges")
        when = after[0]
        state, m1 = reading([f"s{i}" for i in range(15)], when)
        count_bits, m2 = reading([f"q{i}" for i in range(5)], when)
        flags, m3 = reading(["sign", "over"], when)
        marginal += m1 + m2 + m3
        try:
            phases.append(tm.phase(state, sum(int(b) << i for i, b in enumerate(count_bits))))
        except ValueError as error:
            print(f"cycle {k}: {error}")
            phases.append(-1)
        signs.append(flags[0])
        overs.append(flags[1])
        if ring_nodes:
            # hold: ring nodes from the read edge to just before the next window
            nxt = ref + PERIOD + min(0.0, intervals[k + 1] if k + 1 < len(intervals) else 0.0) - 0.3e-9
            early = np.array([np.interp(when, t, col[n]) for n in RING])
            late = np.array([np.interp(nxt, t, col[n]) for n in RING])
            drift.append(np.abs(late - early).max())
    return np.array(phases), np.array(signs), np.array(overs), np.array(drift), marginal


def run_bench(run, header, netlist, intervals, step_out=50e-12, vdd=None, timeout=None, **deck):
    os.makedirs(run, exist_ok=True)
    if vdd is None:
        vdd = header_vdd(header)
    refs = write_deck(os.path.join(run, "deck.spice"), header, netlist, intervals, step_out, vdd, **deck)
    with open(os.path.join(run, "log.txt"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=run, stdout=log, stderr=subprocess.DEVNULL, timeout=timeout)
    text = open(os.path.join(run, "log.txt")).read()
    bad = [w for w in ("aborted", "Fatal", "Error", "failed") if w in text]
    if result.returncode != 0 or "bench done" not in text or bad:
        raise tm.DecodeError(f"ngspice failed in {run} ({', '.join(bad) or 'no result'})")
    power = {}
    for line in text.splitlines():
        for key in ("p_rx_mw", "p_tdc_mw", "vth_n", "vth_p"):
            if line.startswith(key):
                power[key] = float(line.split("=")[1])
    return refs, analyse(run, refs, intervals, vdd), power


def header_vdd(header):
    for line in open(header):
        parts = line.replace("=", " ").split()
        if len(parts) == 3 and parts[0] == ".param" and parts[1] == "vdd":
            return float(parts[2])
    raise tm.DecodeError(f"no vdd in {header}")


def skew_figures(run, vdd, power):
    """Start and stop skews of en_b after en at the switch thresholds, and the on-time difference, in seconds."""
    if "vth_n" not in power or "vth_p" not in power:
        raise tm.DecodeError("the deck printed no switch thresholds")
    data = np.loadtxt(os.path.join(run, "fine.txt"))
    t, en, en_b = data[:, 0], data[:, 2], data[:, 5]
    start, stop = tm.enable_skew(t, en, en_b, vdd, power["vth_n"], power["vth_p"])
    return start, stop, tm.on_time_difference(t, en, en_b, vdd, power["vth_n"], power["vth_p"])


def read_figures(run, vdd):
    """Latest window end after its reference edge, least read margin, longest settling, count changes in the holds."""
    data = np.loadtxt(os.path.join(run, "samples.txt"))
    names = ["ref_clk", "read_clk", "div", "en"] + OUTPUTS
    if data.ndim != 2 or data.shape[1] < len(names) + 1:
        raise tm.DecodeError("samples.txt does not hold the outputs")
    t = data[:, 0]
    col = {n: data[:, 1 + i] for i, n in enumerate(names)}
    # sign follows the later input edge, which in an over-range cycle comes after the read, and over tells the logic so
    read = [col[n] for n in OUTPUTS if n != "sign"]
    end, margin, settling = tm.read_timing(t, col["en"], col["ref_clk"], col["read_clk"], read, vdd)
    changes = tm.hold_changes(t, col["en"], col["read_clk"], [col[f"q{k}"] for k in range(5)], vdd)
    return end, margin, settling, changes


def latency(run, refs, intervals, vdd):
    """Divider edge to en falling, for the ordinary windows after warm-up."""
    data = np.loadtxt(os.path.join(run, "fine.txt"))
    t, div, en, alive = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    div_up = crossings(t, div, vdd / 2)
    en_down = crossings(t, en, vdd / 2, rising=False)
    en_up = crossings(t, en, vdd / 2)
    alive_down = crossings(t, alive, vdd / 2, rising=False)
    stops, over_stops = [], []
    for ref, d in zip(refs, intervals):
        edge = div_up[(div_up > ref + d - 1e-9) & (div_up < ref + d + 1e-9)]
        fall = en_down[(en_down > ref) & (en_down < ref + PERIOD)]
        if 0 < d < 8e-9 and edge.size == 1 and fall.size:
            stops.append(fall[0] - edge[0])
        if d > 8e-9:
            timeout = alive_down[(alive_down > ref) & (alive_down < ref + PERIOD)]
            rise = en_up[(en_up > ref) & (en_up < ref + PERIOD)]
            if timeout.size and fall.size and rise.size:
                over_stops.append((fall[0] - rise[0], fall[0] - timeout[0]))
    return np.array(stops), over_stops


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--run", required=True)
    parser.add_argument("--stimulus", choices=["sweep", "short", "tiny", "ramp"], default="sweep")
    parser.add_argument("--figures", action="store_true", help="print only the figures that signoff judges")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="transient maximum step in seconds")
    parser.add_argument("--options", default=f"{SOLVER} {TOLERANCES}", help="the deck's .options line")
    parser.add_argument("--pace", type=float, default=PACE, help="pacer frequency in Hz, 0 for none")
    parser.add_argument("--cycles", type=int, default=256, help="ramp readings")
    parser.add_argument("--pace-until", type=float, default=PACE_UNTIL, help="pacer end after the divider edge")
    parser.add_argument("--duty", type=float, default=0.5, help="high time of the reference over its period")
    args = parser.parse_args()

    intervals = {"sweep": sweep_intervals, "short": short_intervals, "tiny": tiny_intervals,
                 "ramp": lambda: ramp_intervals(args.cycles)}[args.stimulus]()
    vdd = header_vdd(args.header)
    refs, (phases, signs, overs, drift, marginal), power = run_bench(args.run, args.header, args.netlist, intervals, vdd=vdd,
                                                                     max_step=args.max_step, options=args.options,
                                                                     pace=args.pace, pace_until=args.pace_until,
                                                                     duty=args.duty)
    start_skew, stop_skew, on_difference = skew_figures(args.run, vdd, power)
    skew = max(np.abs(start_skew).max(), np.abs(stop_skew).max())

    # windows that count: after warm-up, read cleanly, with no over-range on either side
    bad = phases < 0
    code = tm.codes(np.where(bad, 0, phases), signs)
    window = np.array(intervals[1:])
    normal = (np.arange(1, len(intervals)) > WARMUP) & (np.abs(window) < 7e-9)
    normal &= ~overs[1:].astype(bool) & ~overs[:-1].astype(bool)
    normal &= ~bad[1:] & ~bad[:-1]
    step, offset, residual = tm.step_fit(window[normal], code[normal])
    sign_errors = int(((window[normal] > 0) != (signs[1:][normal] == 1)).sum())
    hold_drift = drift[WARMUP:].max()
    np.savetxt(os.path.join(args.run, "codes.txt"), np.column_stack([window, code, overs[1:]]), fmt="%.4e %d %d")

    failures = []
    if bad.any():
        failures.append(f"{int(bad.sum())} readings did not decode")
    if hold_drift > HOLD_LIMIT:
        failures.append(f"a ring node drifted {hold_drift * 1e3:.0f} mV during hold")
    if sign_errors:
        failures.append(f"{sign_errors} windows read the wrong sign")

    if args.stimulus == "ramp":
        if overs[WARMUP:].any():
            failures.append("over-range raised on the ramp")
        # a short comparison record is too short for the band's lower edge, so it reads no shaping figure
        shaping = tm.shaping_slope(residual) if args.figures or residual.size >= SHAPING_READINGS else None
    if args.figures:
        for failure in failures:
            print(f"tdc: {failure}", file=sys.stderr)
        if failures:
            sys.exit(1)
        print(f"step_ps = {step * 1e12:.2f}")
        print(f"shaping_db_dec = {shaping:.2f}")
        print(f"enable_skew_ps = {skew * 1e12:.2f}")
        return

    print(f"step_ps = {step * 1e12:.2f}")
    if args.stimulus == "ramp" and shaping is not None:
        print(f"shaping_db_dec = {shaping:.2f}")
    print(f"offset_codes = {offset:.2f}")
    print(f"residual_rms_codes = {residual.std():.3f}")
    quarters = [q for q in np.array_split(np.where(normal)[0], 4) if q.size > 5]
    if len(quarters) == 4:
        parts = [tm.step_fit(window[q], code[q])[0] * 1e12 for q in quarters]
        print(f"step_by_quarter_ps = {' '.join(f'{p:.2f}' for p in parts)}")
    print(f"hold_drift_mv = {hold_drift * 1e3:.1f}")
    end, margin, settling, changes = read_figures(args.run, vdd)
    print(f"count_changes_in_holds = {changes}")
    print(f"latest_window_end_ns = {end * 1e9:.2f}")
    print(f"read_margin_ns = {margin * 1e9:.2f}")
    print(f"settling_after_stop_ns = {settling * 1e9:.2f}")
    if changes:
        failures.append(f"the count changed {changes} times during holds")
    if margin < 0:
        failures.append("a reading still moved at its read edge")
    print(f"marginal_readings = {marginal}")
    print(f"sign_errors = {sign_errors}")
    print(f"decode_errors = {int(bad.sum())}")
    print(f"over_flags_last = {''.join(str(int(v)) for v in overs[-8:])}")
    print(f"p_receiver_mw = {power.get('p_rx_mw', float('nan')):.3f}")
    print(f"p_tdc_mw = {power.get('p_tdc_mw', float('nan')):.3f}")
    print(f"enable_skew_ps = {skew * 1e12:.2f}")
    print(f"skew_start_ps = {start_skew.mean() * 1e12:.2f} (min {start_skew.min() * 1e12:.2f}, max {start_skew.max() * 1e12:.2f})")
    print(f"skew_stop_ps = {stop_skew.mean() * 1e12:.2f} (min {stop_skew.min() * 1e12:.2f}, max {stop_skew.max() * 1e12:.2f})")
    worst = on_difference[np.argmax(np.abs(on_difference))]
    print(f"on_time_difference_ps = {on_difference.mean() * 1e12:.2f} (worst {worst * 1e12:.2f})")
    print(f"switch_thresholds_v = {power['vth_n']:.3f}, {power['vth_p']:.3f}")
    stops, over_stops = latency(args.run, refs, intervals, vdd)
    if stops.size:
        print(f"latency_ps = {stops.mean() * 1e12:.0f} (min {stops.min() * 1e12:.0f}, max {stops.max() * 1e12:.0f})")
    for total, gate in over_stops:
        print(f"longest_window_ns = {total * 1e9:.2f} (timer to en {gate * 1e12:.0f} ps)")
    for failure in failures:
        print(f"failure: {failure}")
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
