import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic_timing.sh"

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


def test_period_moves_the_slack_by_half_its_change(tmp_path, design):
    _, at_20 = run(tmp_path, [design])
    _, at_10 = run(tmp_path, [design], period=10)
    assert float(at_20["setup_slack_ns"]) - float(at_10["setup_slack_ns"]) == pytest.approx(5.0, abs=0.002)


def test_missing_source_or_library_fails(tmp_path, design):
    result, figures = run(tmp_path, [tmp_path / "absent.sv"])
    assert result.returncode != 0 and "setup_slack_ns" not in figures
    result, figures = run(tmp_path, [design], environment={"PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode != 0 and "setup_slack_ns" not in figures
    result, figures = run(tmp_path, [design], environment={"FLOW_HOME": str(tmp_path / "noflow")})
    assert result.returncode != 0 and "repaired_setup_slack_ns" not in figures
