import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic" / "logic_timing.sh"

# a falling-edge register feeds a rising-edge one directly, so its path has half a period
DESIGN = """module tiny (input logic ref_clk, input logic rst_n, input logic [7:0] a,
             output logic [7:0] y, output logic [7:0] z);
  logic [7:0] q, r;
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin q <= '0; y <= '0; end
    else begin q <= a; y <= q + 8'd1; end
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) r <= '0; else r <= q;
  assign z = r;
endmodule
"""


def run(tmp_path, sources, period=None, environment=None):
    for tool in ("yosys", "sta", "openroad"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    settings = dict(os.environ, **(environment or {}))
    if period is not None:
        settings["LOGIC_PERIOD_NS"] = str(period)
    result = subprocess.run(["bash", str(SCRIPT), str(tmp_path / "run"), "tiny"] + [str(s) for s in sources],
                            capture_output=True, text=True, env=settings, timeout=600)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result, figures


# a registered 24 by 24 product, which ripple-carry sums put beyond 20 ns at ss
PRODUCT = """module tiny (input logic ref_clk, input logic rst_n, input logic [23:0] a, input logic signed [23:0] b,
             output logic signed [48:0] p);
  logic [23:0] aq;
  logic signed [23:0] bq;
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin aq <= '0; bq <= '0; p <= '0; end
    else begin aq <= a; bq <= b; p <= $signed({1'b0, aq}) * bq; end
endmodule
"""


@pytest.fixture
def design(tmp_path):
    path = tmp_path / "tiny.sv"
    path.write_text(DESIGN)
    return path


def test_half_period_path_is_the_worst(tmp_path, design):
    result, figures = run(tmp_path, [design])
    assert result.returncode == 0, result.stderr
    # 10 ns less the slow flop's clock to output and setup
    assert 8.0 < float(figures["setup_slack_ns"]) < 9.7
    assert figures["critical_start"].startswith("q[")
    assert figures["critical_end"].startswith("z[")
    # repair can only help, and a path with slack to spare is left alone
    assert float(figures["repaired_setup_slack_ns"]) >= float(figures["setup_slack_ns"])
    assert figures["repaired_critical_end"].startswith("z[")


def test_product_is_mapped_for_speed(tmp_path):
    path = tmp_path / "tiny.sv"
    path.write_text(PRODUCT)
    result, figures = run(tmp_path, [path])
    assert result.returncode == 0, result.stderr
    # about 13 ns with the flow's speed script, 23.6 ns with ABC's default script
    assert float(figures["setup_slack_ns"]) > 4.0
    assert figures["critical_start"][:2] in ("aq", "bq") and figures["critical_end"].startswith("p[")
    netlist = (tmp_path / "run" / "netlist.v").read_text()
    assert "sky130_fd_sc_hd__dfrtn_1" in netlist
    assert "lpflow" not in netlist and "probe" not in netlist


def test_period_moves_the_slack_by_half_its_change(tmp_path, design):
    _, at_20 = run(tmp_path, [design])
    _, at_10 = run(tmp_path, [design], period=10)
    assert float(at_20["setup_slack_ns"]) - float(at_10["setup_slack_ns"]) == pytest.approx(5.0, abs=0.002)


def test_missing_source_or_library_fails(tmp_path, design):
    result, figures = run(tmp_path, [tmp_path / "absent.sv"])
    assert result.returncode != 0 and "setup_slack_ns" not in figures
    result, figures = run(tmp_path, [design], environment={"PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode != 0 and "setup_slack_ns" not in figures
    # the flow holds the ABC script, so without it there is no figure at all
    result, figures = run(tmp_path, [design], environment={"FLOW_HOME": str(tmp_path / "noflow")})
    assert result.returncode != 0 and "setup_slack_ns" not in figures and "repaired_setup_slack_ns" not in figures


# the configuration flag's combinational cone, cut at every flop, against the modulator's nets
RTL = sorted(p for p in (ROOT / "rtl").glob("*.sv") if p.name != "devspread_top.sv")
FLOPS = "$aldff,$aldffe,$adff,$adffe,$dff,$dffe"


def flag_cone(tmp_path, sources):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not installed")
    lists = {name: tmp_path / f"{name}.txt" for name in ("flag", "modulator", "reached")}
    script = (f"read_slang --top devspread_ctrl {' '.join(str(s) for s in sources)}; hierarchy -check -top devspread_ctrl; "
              "proc; flatten; opt_clean; "
              f"tee -q -o {lists['flag']} select -list w:*taking_config; "
              f"tee -q -o {lists['modulator']} select -list w:modulator.*; "
              f"tee -q -o {lists['reached']} select -list w:*taking_config %co*:-{FLOPS} w:modulator.* %i")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, TMPDIR="/tmp"))
    found = {name: path.read_text().split() if path.exists() else [] for name, path in lists.items()}
    return result, found


def test_modulator_starts_from_flops(tmp_path):
    result, found = flag_cone(tmp_path, RTL)
    assert result.returncode == 0, result.stderr
    assert found["flag"] and len(found["modulator"]) > 10
    assert found["reached"] == []


def test_flag_cone_finds_a_combinational_n(tmp_path):
    # the modulator fed from the selected N instead of the triangle's register
    sources = []
    for source in RTL:
        text = source.read_text()
        if source.name == "devspread_ctrl.sv":
            assert text.count(".n_value, .excite, .hold(hold_modulus)") == 1
            text = text.replace(".n_value, .excite, .hold(hold_modulus)", ".n_value(n_used), .excite, .hold(hold_modulus)")
        (tmp_path / source.name).write_text(text)
        sources.append(tmp_path / source.name)
    result, found = flag_cone(tmp_path, sources)
    assert result.returncode == 0, result.stderr
    assert "devspread_ctrl/modulator.sum1" in found["reached"] and "devspread_ctrl/modulator.target_next" in found["reached"]


def test_flag_cone_fails_without_a_source(tmp_path):
    result, found = flag_cone(tmp_path, [s for s in RTL if s.name != "mash2.sv"])
    assert result.returncode != 0 and found["reached"] == []
