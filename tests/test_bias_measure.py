import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
UNIT = 0.78e-6
BASE = 1.6e-3


def control_block(bench):
    text = (BENCHES / bench).read_text()
    start = text.index("\n.control")
    end = text.index("\n.endc", start) + len("\n.endc")
    return text[start:end]


def run(tmp_path, bench, netlist):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* known signals for {bench}\n{netlist}\n{control_block(bench)}\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


def figures(output, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)\s*$", output, re.M)]


# bias start-up


def bias_netlist(fast_current, slow_current):
    return f"""
.param vdd=1.8
vfast supply_fast 0 pwl(0 0 1u 0 1.01u 1.8)
vslow supply_slow 0 pwl(0 0 1u 0 101u 1.8)
rgrid_fast supply_fast vdd_fast 0.5
rgrid_slow supply_slow vdd_slow 0.5
rload_fast vdd_fast 0 1k
rload_slow vdd_slow 0 1k
ifast 0 iout_fast pwl({fast_current})
islow 0 iout_slow pwl({slow_current})
vsense_fast iout_fast 0 0
vsense_slow iout_slow 0 0
.csparam ramp_end_fast=1.01e-6
.csparam ramp_end_slow=101e-6
"""


# the 90% point of vdd behind 0.5 ohm into 1 kohm
FAST_SUPPLY = 1e-6 + 10e-9 * 0.9 * 1000.5 / 1000
SLOW_SUPPLY = 1e-6 + 100e-6 * 0.9 * 1000.5 / 1000


def linear_rise(start, duration, level=BASE):
    return f"0 0 {start:.9g} 0 {start + duration:.9g} {level:.9g} 112u {level:.9g}"


def test_bias_known_delays(tmp_path):
    # a 1 us linear rise crosses 5% after 50 ns, 10% would give 100 ns
    output = run(tmp_path, "bias/bias.sp", bias_netlist(linear_rise(FAST_SUPPLY + 0.8e-6, 1e-6),
                                                   linear_rise(95e-6, 10e-9)))
    fast, slow = figures(output, "startup_us")
    assert fast == pytest.approx(0.85, abs=0.005)
    assert slow == pytest.approx(95 + 0.0005 - SLOW_SUPPLY * 1e6, abs=0.005)


def test_bias_current_before_supply_counts_zero(tmp_path):
    output = run(tmp_path, "bias/bias.sp", bias_netlist(linear_rise(FAST_SUPPLY + 0.2e-6, 10e-9),
                                                   linear_rise(60e-6, 10e-9)))
    fast, slow = figures(output, "startup_us")
    assert fast == pytest.approx(0.2005, abs=0.002)
    assert slow == 0


def test_bias_takes_the_last_rise(tmp_path):
    dip = (f"0 0 {FAST_SUPPLY + 0.2e-6:.9g} 0 {FAST_SUPPLY + 0.21e-6:.9g} {BASE} {FAST_SUPPLY + 0.5e-6:.9g} {BASE} "
           f"{FAST_SUPPLY + 0.51e-6:.9g} 0 {FAST_SUPPLY + 1.2e-6:.9g} 0 {FAST_SUPPLY + 1.21e-6:.9g} {BASE} 112u {BASE}")
    output = run(tmp_path, "bias/bias.sp", bias_netlist(dip, linear_rise(95e-6, 10e-9)))
    assert figures(output, "startup_us")[0] == pytest.approx(1.2005, abs=0.002)


def test_bias_no_start_prints_no_figure(tmp_path):
    output = run(tmp_path, "bias/bias.sp", bias_netlist("0 0 112u 0", linear_rise(95e-6, 10e-9)))
    assert len(figures(output, "startup_us")) == 1
    assert "no start-up on the fast ramp" in output


def test_bias_reversed_current_prints_no_figure(tmp_path):
    output = run(tmp_path, "bias/bias.sp", bias_netlist(linear_rise(FAST_SUPPLY + 0.5e-6, 10e-9, -BASE),
                                                   linear_rise(95e-6, 10e-9, -BASE)))
    assert figures(output, "startup_us") == []


def test_bias_missing_probe_prints_no_figure(tmp_path):
    netlist = bias_netlist(linear_rise(FAST_SUPPLY + 0.5e-6, 10e-9), linear_rise(95e-6, 10e-9))
    netlist = netlist.replace("vsense_slow iout_slow 0 0", "rprobe_slow iout_slow 0 1")
    output = run(tmp_path, "bias/bias.sp", netlist)
    assert len(figures(output, "startup_us")) == 1
    assert len(figures(output, "settle_us")) == 1


# settling within 0.1% of the final current, from the end of each supply ramp (1.01 and 101 us)


def approach(start_level, start=2e-6, end=4e-6):
    """Up to start_level times the final current at once, then linear to it from start to end."""
    return (f"0 0 {FAST_SUPPLY + 0.1e-6:.9g} 0 {FAST_SUPPLY + 0.11e-6:.9g} {start_level * BASE:.9g} "
            f"{start:.9g} {start_level * BASE:.9g} {end:.9g} {BASE:.9g} 112u {BASE:.9g}")


# a 2% error falling linearly over 2 us passes 0.1% at 3.9 us (0.2% at 3.8 us, 0.05% at 3.95 us). The
# figure is the last time point outside the band, so it may come one 20 ns step early.
@pytest.mark.parametrize("start_level", [0.98, 1.02], ids=["from_below", "from_above"])
def test_bias_settling_known_answer(tmp_path, start_level):
    output = run(tmp_path, "bias/bias.sp", bias_netlist(approach(start_level), linear_rise(95e-6, 10e-9)))
    fast, slow = figures(output, "settle_us")
    assert fast == pytest.approx(3.9 - 1.01, abs=0.025)
    # the slow ramp's current settled before its supply ended
    assert slow == 0


def test_bias_settling_reported_for_each_ramp(tmp_path):
    slow = (f"0 0 95u 0 95.01u {0.98 * BASE:.9g} 102u {0.98 * BASE:.9g} 104u {BASE:.9g} 112u {BASE:.9g}")
    output = run(tmp_path, "bias/bias.sp", bias_netlist(approach(0.98, 2e-6, 3e-6), slow))
    assert figures(output, "settle_us") == pytest.approx([2.95 - 1.01, 103.9 - 101], abs=0.025)


def test_bias_unsettled_current_prints_no_settling(tmp_path):
    # 0.33% over the last 4 us
    drifting = (f"0 0 {FAST_SUPPLY + 0.1e-6:.9g} 0 {FAST_SUPPLY + 0.11e-6:.9g} {BASE:.9g} 100u {BASE:.9g} "
                f"112u {1.01 * BASE:.9g}")
    output = run(tmp_path, "bias/bias.sp", bias_netlist(drifting, linear_rise(95e-6, 10e-9)))
    assert len(figures(output, "settle_us")) == 1
    assert "not within 0.1% of its final value" in output


# dac dnl


def dac_netlist(weights, unit=UNIT, skip_bit=None, probe=True):
    terms = " + ".join(f"{w:.9g}*v(d{k})/1.8" for k, w in enumerate(weights))
    sources = "\n".join(f"v{k} d{k} 0 0" for k in range(10) if k != skip_bit)
    if skip_bit is not None:
        sources += f"\nrfloat d{skip_bit} 0 1meg"
    load = "vsense iout 0 0" if probe else "rload iout 0 1"
    return f"""
vsupply vdd 0 1.8
{sources}
bdac 0 iout i = {BASE} + {unit}*({terms})
{load}
"""


def binary(changes):
    weights = [2.0**k for k in range(10)]
    for bit, error in changes.items():
        weights[bit] += error
    return weights


def with_dnl(targets):
    """Weights whose carry 2**k steps by 1 + targets[2**k] units over the code below it."""
    errors = [0.0] * 10
    for k in range(1, 10):
        errors[k] = targets.get(2**k, 0.0) + sum(errors[:k])
    return binary(dict(enumerate(errors)))


def test_dac_ideal_currents(tmp_path):
    output = run(tmp_path, "dac/dac.sp", dac_netlist(binary({})))
    assert figures(output, "dnl_lsb")[0] < 1e-6
    assert figures(output, "iout_code0_ma")[0] == pytest.approx(1.6, rel=1e-6)
    assert figures(output, "iout_code512_ma")[0] == pytest.approx((BASE + 512 * UNIT) * 1e3, rel=1e-6)
    assert figures(output, "lsb_ua")[0] == pytest.approx(0.78, rel=1e-5)


def test_dac_known_carry_error(tmp_path):
    # full scale 1023.5 units: the 512 carry steps 1.5 units, every other carry 1 unit
    output = run(tmp_path, "dac/dac.sp", dac_netlist(binary({9: 0.5})))
    assert figures(output, "dnl_carry_512") == pytest.approx([0.4993], abs=1e-4)
    assert figures(output, "dnl_carry_256") == pytest.approx([-0.0005], abs=1e-4)
    assert figures(output, "dnl_lsb")[0] == pytest.approx(0.4993, abs=1e-3)


# full scale 946.5 units in the first case, 1060.8 in the second, so the other carries read 0.0808
# and -0.0356
@pytest.mark.parametrize("targets, dnl_4, dnl_512, worst", [
    ({4: -0.6, 512: 0.3}, -0.5677, 0.4051, 0.5677),
    ({4: 0.3, 512: -0.6}, 0.2537, -0.6143, 0.6143),
])
def test_dac_picks_the_worst_carry_either_way(tmp_path, targets, dnl_4, dnl_512, worst):
    output = run(tmp_path, "dac/dac.sp", dac_netlist(with_dnl(targets)))
    assert figures(output, "dnl_carry_4") == pytest.approx([dnl_4], abs=1e-4)
    assert figures(output, "dnl_carry_512") == pytest.approx([dnl_512], abs=1e-4)
    assert figures(output, "dnl_lsb") == pytest.approx([worst], abs=1e-4)


def test_dac_falling_output_prints_no_dnl(tmp_path):
    output = run(tmp_path, "dac/dac.sp", dac_netlist(binary({}), unit=-UNIT))
    assert figures(output, "dnl_lsb") == []


def test_dac_missing_bit_driver_fails(tmp_path):
    output = run(tmp_path, "dac/dac.sp", dac_netlist(binary({}), skip_bit=5))
    assert all(value > 1 for value in figures(output, "dnl_lsb"))


def test_dac_missing_probe_prints_no_dnl(tmp_path):
    output = run(tmp_path, "dac/dac.sp", dac_netlist(binary({}), probe=False))
    assert figures(output, "dnl_lsb") == []


# clock buffer duty, delay and power


def buffer_netlist(duty=0.45, delay="100p", toggling=True):
    out = (f"vout out 0 pulse(0 1.8 {delay} 20p 20p {{{duty}*period-20p}} {{period}})" if toggling
           else "vout out 0 0")
    return f"""
.param vdd=1.8
.param freq=1.2g
.param period={{1/freq}}
vhalf half 0 {{vdd/2}}
vring ring 0 pulse(0 1.8 0 20p 20p {{0.5*period-20p}} {{period}})
{out}
vbuffer vdd_buffer 0 1.8
rload vdd_buffer 0 1.8k
"""


def test_buffer_known_duty_delay_power(tmp_path):
    output = run(tmp_path, "osc/clk_buffer.sp", buffer_netlist())
    assert figures(output, "frequency_ghz") == pytest.approx([0.8, 1.0, 1.2], rel=1e-3)
    assert figures(output, "duty_pct") == pytest.approx([45.0] * 3, abs=0.1)
    assert figures(output, "duty_in_pct") == pytest.approx([50.0] * 3, abs=0.1)
    assert figures(output, "duty_shift_pct") == pytest.approx([-5.0] * 3, abs=0.1)
    assert figures(output, "delay_ps") == pytest.approx([100.0] * 3, abs=1)
    assert figures(output, "power_mw") == pytest.approx([1.8] * 3, rel=1e-3)


def test_buffer_high_duty_is_not_mirrored(tmp_path):
    output = run(tmp_path, "osc/clk_buffer.sp", buffer_netlist(duty=0.58))
    assert figures(output, "duty_pct") == pytest.approx([58.0] * 3, abs=0.1)


def test_buffer_stuck_output_prints_nothing(tmp_path):
    output = run(tmp_path, "osc/clk_buffer.sp", buffer_netlist(toggling=False))
    assert figures(output, "duty_pct") == []
    assert output.count("no clean edges") == 3


# dac charge error at the carry


def carry_netlist(rise_fc, fall_fc, step=UNIT):
    def pulse(start, charge_fc):
        level = charge_fc * 1e-15 / 1e-9
        return f"{start + 10e-9:.9g} 0 {start + 10.01e-9:.9g} {level:.9g} {start + 11e-9:.9g} {level:.9g} {start + 11.01e-9:.9g} 0"
    steps = f"0 0 20u 0 20.0001u {step:.9g} 20.2u {step:.9g} 20.2001u 0 20.4u 0"
    return f"""
ibase 0 iout {BASE}
istep 0 iout pwl({steps})
irise 0 iout pwl(0 0 {pulse(20e-6, rise_fc)})
ifall 0 iout pwl(0 0 {pulse(20.2e-6, fall_fc)})
vsense iout 0 0
"""


@pytest.mark.parametrize("rise, fall, worst", [(-30, -50, 50), (-50, -30, 50), (40, -10, 40)])
def test_carry_known_charge_errors(tmp_path, rise, fall, worst):
    output = run(tmp_path, "dac/dac_glitch.sp", carry_netlist(rise, fall))
    assert figures(output, "carry_error_rise_fc") == pytest.approx([rise], abs=0.5)
    assert figures(output, "carry_error_fall_fc") == pytest.approx([fall], abs=0.5)
    assert figures(output, "carry_error_fc") == pytest.approx([worst], abs=0.5)


def test_carry_without_step_prints_nothing(tmp_path):
    assert figures(run(tmp_path, "dac/dac_glitch.sp", carry_netlist(-30, -50, step=0)), "carry_error_fc") == []


def test_carry_reversed_step_prints_nothing(tmp_path):
    assert figures(run(tmp_path, "dac/dac_glitch.sp", carry_netlist(-30, -50, step=-UNIT)), "carry_error_fc") == []
