import pytest

from test_bias_measure import UNIT, binary, dac_netlist, figures, run

# the code lines ramp over 200 ps, so an ideal one-code step lands 100 ps after the bench's reference edge
RAMP_FC = UNIT * 100e-12 * 1e15


def carry_netlist(rise_fc=0.0, fall_fc=0.0, keyed_fc=0.0, unit=UNIT, probe=True):
    """The behavioural dac, plus 1 ns pulses of known charge 20 ns into each carry's rise and fall, and one
    in the rise only while bit 8 is set (the 256 and 768 carries)."""
    return dac_netlist(binary({}), unit=unit, probe=probe) + f"""
vrise prise 0 pwl(0 0 30n 0 30.1n 1 31n 1 31.1n 0)
vfall pfall 0 pwl(0 0 130n 0 130.1n 1 131n 1 131.1n 0)
bglitch 0 iout i = 1e-6 * ({rise_fc} * v(prise) + {fall_fc} * v(pfall) + {keyed_fc} * v(prise) * v(d8) / 1.8)
"""


def test_carry_ideal_steps_read_their_ramp(tmp_path):
    output = run(tmp_path, "dac/dac.sp", carry_netlist())
    for carry in (256, 512, 768):
        assert figures(output, f"carry_{carry}_rise_fc") == pytest.approx([-RAMP_FC], abs=0.005)
        assert figures(output, f"carry_{carry}_fall_fc") == pytest.approx([RAMP_FC], abs=0.005)
    assert figures(output, "carry_fc") == pytest.approx([RAMP_FC], abs=0.005)


# the ramp takes 0.078 fC off each rise and adds it to each fall
@pytest.mark.parametrize("rise, fall, worst", [(-30, 20, 30.078), (20, -30, 29.922), (12, 25, 25.078)])
def test_carry_known_charges_either_way(tmp_path, rise, fall, worst):
    output = run(tmp_path, "dac/dac.sp", carry_netlist(rise, fall))
    for carry in (256, 512, 768):
        assert figures(output, f"carry_{carry}_rise_fc") == pytest.approx([rise - RAMP_FC], abs=0.02)
        assert figures(output, f"carry_{carry}_fall_fc") == pytest.approx([fall + RAMP_FC], abs=0.02)
    assert figures(output, "carry_fc") == pytest.approx([worst], abs=0.02)


def test_carry_charge_stays_with_its_carry(tmp_path):
    output = run(tmp_path, "dac/dac.sp", carry_netlist(rise_fc=-8, keyed_fc=20))
    assert figures(output, "carry_256_rise_fc") == pytest.approx([12 - RAMP_FC], abs=0.02)
    assert figures(output, "carry_512_rise_fc") == pytest.approx([-8 - RAMP_FC], abs=0.02)
    assert figures(output, "carry_768_rise_fc") == pytest.approx([12 - RAMP_FC], abs=0.02)


def test_carry_falling_output_prints_nothing(tmp_path):
    output = run(tmp_path, "dac/dac.sp", carry_netlist(unit=-UNIT))
    assert figures(output, "carry_fc") == []
    assert output.count("no carry step") == 3


def test_carry_missing_probe_prints_nothing(tmp_path):
    assert figures(run(tmp_path, "dac/dac.sp", carry_netlist(probe=False)), "carry_fc") == []
