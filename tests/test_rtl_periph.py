import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"
WORK = ROOT / "build" / "rtl" / "periph"

# each module with the files it needs, so a bench does not depend on the rest of rtl/
SOURCES = {
    "reset_sync": ["reset_sync"],
    "mon_counter": ["mon_counter", "reset_sync"],
    "lor_watchdog": ["lor_watchdog", "reset_sync"],
    "monitor": ["monitor", "reset_sync"],
    "regs": ["regs", "reset_sync", "target_conversion"],
    "target_conversion": ["target_conversion"],
}


def need(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")


def build(module, folder, sources=None):
    """Compile tests/cases/rtl_tb_<module>.sv with the module's sources into folder."""
    need("iverilog", "vvp")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    sources = sources or [RTL / f"{name}.sv" for name in SOURCES[module]]
    image = folder / "bench.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", f"rtl_tb_{module}",
                             str(CASES / f"rtl_tb_{module}.sv")] + [str(path) for path in sources],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return image


def read_checks(log):
    """PASS and FAIL lines as {name: (verdict, value)}; a check seen twice keeps its worst verdict."""
    checks = {}
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] in ("PASS", "FAIL"):
            assert len(fields) >= 2, f"unreadable line '{line}'"
            verdict, name = fields[0], fields[1]
            if checks.get(name, ("PASS",))[0] != "FAIL":
                checks[name] = (verdict, " ".join(fields[2:]))
    return checks


def run(image, arguments=()):
    """Run a bench and return its checks with the whole log."""
    result = subprocess.run(["vvp", "-n", str(image)] + [f"+{a}" for a in arguments],
                            cwd=image.parent, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_checks(result.stdout), result.stdout


def assert_passed(checks, log, expected):
    failed = sorted(name for name, (verdict, _) in checks.items() if verdict == "FAIL")
    assert not failed, f"failed {failed}\n{log}"
    missing = sorted((set(expected) | {"no_unknown"}) - set(checks))
    assert not missing, f"no PASS line for {missing}\n{log}"
    # an unknown value printed by a check is a failure too
    unknown = sorted(name for name, (_, value) in checks.items() if set(value.lower()) & set("xz"))
    assert not unknown, f"unknown values in {unknown}\n{log}"
    assert ": 0 failures" in log, log


@pytest.fixture(scope="module")
def images():
    built = {}

    def image(module):
        if module not in built:
            built[module] = build(module, WORK / module)
        return built[module]
    return image


# the bench's own parser

def test_parser_reads_verdicts():
    log = "PASS a 1\nFAIL b 2\nPASS b 3\nnoise\nPASS no_unknown 0\nbench: 0 failures\n"
    checks = read_checks(log)
    assert checks == {"a": ("PASS", "1"), "b": ("FAIL", "2"), "no_unknown": ("PASS", "0")}
    with pytest.raises(AssertionError):
        assert_passed(checks, log, ["a", "b"])
    with pytest.raises(AssertionError):
        read_checks("PASS\n")
    with pytest.raises(AssertionError):
        assert_passed({"a": ("PASS", "1"), "no_unknown": ("PASS", "0")}, ": 0 failures", ["a", "c"])
    with pytest.raises(AssertionError):
        assert_passed({"a": ("PASS", "x"), "no_unknown": ("PASS", "0")}, ": 0 failures", ["a"])
    with pytest.raises(AssertionError):
        assert_passed({"a": ("PASS", "1")}, ": 0 failures", ["a"])
    with pytest.raises(AssertionError):
        assert_passed({"a": ("PASS", "1"), "no_unknown": ("PASS", "0")}, "bench: 10 failures", ["a"])
    assert_passed({"a": ("PASS", "1"), "no_unknown": ("PASS", "0")}, "bench: 0 failures", ["a"])


# lint and synthesis checks of every module

@pytest.mark.parametrize("module", sorted(SOURCES))
def test_verilator_lint(module):
    need("verilator")
    files = [str(RTL / f"{name}.sv") for name in SOURCES[module]]
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "-Wno-UNUSEDSIGNAL",
                             "--top-module", module] + files, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("module", sorted(SOURCES))
def test_yosys_check(module, tmp_path):
    need("yosys")
    files = " ".join(str(RTL / f"{name}.sv") for name in SOURCES[module])
    script = (f"read_slang {files}; hierarchy -check -top {module}; proc; check -assert; "
              "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$sr")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                            env={**os.environ, "TMPDIR": str(tmp_path)}, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr


# reset synchroniser

def test_reset_sync(images):
    checks, log = run(images("reset_sync"))
    assert_passed(checks, log, ["assert_held_clock", "release_held_clock", "release_rising",
                                "release_falling", "assert_between_edges", "release_late_rising",
                                "release_late_falling"])


# gray counter

def test_mon_counter(images):
    checks, log = run(images("mon_counter"))
    assert_passed(checks, log, ["reset_held_clock", "release_held_clock", "release_edges",
                                "first_count", "gray_single_bit", "count_wraps", "reset_held_high"])


# loss-of-reference watchdog

WATCHDOG = {
    "reset": ["reset_held_clock", "reset_released_held_clock"],
    "coherent": ["coherent_50_falling", "coherent_50_before_falling", "coherent_50_after_falling",
                 "coherent_50_rising"],
    "detuned": ["mon_50p5"],
    "fast": ["mon_140"],
    "slow": ["mon_45"],
    "stop_high": ["stop_high_50_present", "stop_high_50_lor_edges", "stop_high_50_lor_held",
                  "stop_high_50_slow_return_held", "stop_high_50_clear_time", "stop_high_50_clear_held",
                  "stop_high_140_lor_edges", "stop_high_140_lor_held"],
    "stop_low": ["stop_low_50_lor_edges", "stop_low_50_lor_held", "stop_low_140_lor_edges",
                 "stop_low_140_lor_held", "stop_low_140_slow_return_held", "stop_low_140_clear_time",
                 "stop_low_140_clear_held"],
}


@pytest.mark.parametrize("case", sorted(WATCHDOG))
def test_lor_watchdog(images, case):
    checks, log = run(images("lor_watchdog"), [case])
    assert_passed(checks, log, WATCHDOG[case])


def test_lor_watchdog_on_ref_clk_fails(images):
    # watching ref_clk itself raises lor at exactly 50 MHz, which the bench must catch
    checks, log = run(images("lor_watchdog"), ["coherent", "watch_clock"])
    assert checks["coherent_50_falling"][0] == "FAIL", log


# monitor

MONITOR = {
    "reset": ["reset_held_clock"],
    "frequency": ["frequency_above", "frequency_mixed", "frequency_below", "frequency_held",
                  "frequency_hertz"],
    "quarters": ["quarters_exact", "quarters_expected", "quarters_held", "quarters_second_window"],
    "depth_1200": ["depth_1200_exact", "depth_1200_depth"],
    "depth_800": ["depth_800_exact", "depth_800_depth"],
    "depth_1200_fixed": ["depth_1200_fixed_exact", "depth_1200_fixed_depth_off"],
    "phi": ["phi_not_early", "phi_mean_positive_peak", "phi_peak_positive", "phi_mean_negative_peak",
            "phi_peak_negative", "phi_peak_extreme"],
}


@pytest.mark.parametrize("case", sorted(MONITOR))
def test_monitor(images, case):
    checks, log = run(images("monitor"), [case])
    assert_passed(checks, log, MONITOR[case])


@pytest.mark.parametrize("patch, case, check", [
    ("rtl_fault_quarter_swap.patch", "quarters", "quarters_exact"),
    ("rtl_fault_frequency_double.patch", "frequency", "frequency_above"),
])
def test_monitor_fault_caught(patch, case, check):
    need("patch")
    folder = WORK / f"monitor_{case}_fault"
    shutil.rmtree(folder, ignore_errors=True)
    copy = folder / "tree"
    (copy / "rtl").mkdir(parents=True)
    for name in SOURCES["monitor"]:
        shutil.copy(RTL / f"{name}.sv", copy / "rtl")
    applied = subprocess.run(["patch", "-p1", "-i", str(CASES / patch)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    image = build("monitor", folder / "bench", [copy / "rtl" / f"{name}.sv" for name in SOURCES["monitor"]])
    checks, log = run(image, [case])
    assert checks[check][0] == "FAIL", log


# register block, pclk at 33.3 MHz unless given

REGS = {
    "reset": ["reset_both_held", "reset_apply_before", "reset_ref_held", "reset_ref_released_held",
              "reset_ref_host_kept", "reset_pclk_held", "reset_pclk_released_held", "reset_pclk_ref_kept"],
    "readback": ["readback_reset_values", "readback_ones", "readback_pattern", "readback_no_restart"],
    "apply": ["apply_not_yet", "apply_busy_readable", "apply_restart_once", "apply_shadow_exact",
              "apply_control_bits", "apply_second_held", "apply_second_done", "apply_no_stray_change",
              "apply_restart_one_cycle"],
    "errors": ["error_unmapped_read", "error_unmapped_write", "error_read_only_write",
               "error_mapped_clean", "error_writes_ignored", "error_pready_high"],
    "status": ["status_running_locked", "status_ref_stopped", "status_apply_waits",
               "status_apply_after_return", "status_ref_stopped_low"],
    "readings": ["readings_calibration", "readings_frequency", "readings_quarters", "readings_phi",
                 "readings_group_hold", "readings_not_torn", "readings_follow"],
}


@pytest.mark.parametrize("case", sorted(REGS))
def test_regs(images, case):
    checks, log = run(images("regs"), [case])
    assert_passed(checks, log, REGS[case])


@pytest.mark.parametrize("case", ["apply", "status", "readings"])
@pytest.mark.parametrize("period", ["7.0", "140.0"])
def test_regs_other_pclk(images, case, period):
    # pclk faster and slower than the reference
    checks, log = run(images("regs"), [case, f"pclk_ns={period}"])
    assert_passed(checks, log, REGS[case])
    assert f"pclk {float(period):.3f} ns" in log, log
