# ------------------------------------------------------------------------------
# test_control.py   control logic in Verilator with a late comparator
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def control_log(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    work = tmp_path_factory.mktemp("control")
    build = subprocess.run(
        ["verilator", "--binary", "--timing", "--top-module", "control_tb", "--Mdir", str(work),
         str(ROOT / "tests/control_tb.sv"), str(ROOT / "rtl/mundcc_control.sv"),
         str(ROOT / "rtl/mundcc_control_answer.sv")],
        capture_output=True, text=True,
    )
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run([str(work / "Vcontrol_tb")], capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def test_logic_lints_clean():
    lint = subprocess.run(
        ["verilator", "--lint-only", "-Wall", "--top-module", "mundcc_control_cosim",
         str(ROOT / "rtl/mundcc_control_cosim.sv"), str(ROOT / "rtl/mundcc_control.sv"),
         str(ROOT / "rtl/mundcc_control_answer.sv")],
        capture_output=True, text=True,
    )
    assert lint.returncode == 0, lint.stderr


def cases(log):
    found = {}
    for line in log.splitlines():
        match = re.match(r"case (\w+): start (-?\d+) target (-?\d+) freeze_cycle (-?\d+) final_code (\d+)", line)
        if match:
            found[match.group(1)] = (int(match.group(4)), int(match.group(5)))
    return found


def test_every_case_ran(control_log):
    assert set(cases(control_log)) == {"preset_below", "preset_above", "top_end_stop", "bottom_end_stop"}


@pytest.mark.parametrize("name", ["preset_below", "preset_above"])
def test_late_answer_still_locks_and_freezes(control_log, name):
    freeze_cycle, final_code = cases(control_log)[name]
    assert 0 < freeze_cycle < 400
    assert abs(final_code - 128) <= 1


@pytest.mark.parametrize("name,end", [("top_end_stop", 255), ("bottom_end_stop", 0)])
def test_saturated_counter_freezes(control_log, name, end):
    freeze_cycle, final_code = cases(control_log)[name]
    assert 0 < freeze_cycle < 400
    assert final_code == end


def test_no_miss_reported(control_log):
    assert "cases_failed = 0" in control_log


def test_pump_holds_at_every_strobe(control_log):
    match = re.search(r"strobes = (\d+), unheld = (\d+)", control_log)
    assert match, "the bench printed no strobe count"
    assert int(match.group(1)) > 20
    assert int(match.group(2)) == 0
