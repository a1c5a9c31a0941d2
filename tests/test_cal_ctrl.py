import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "cal_ctrl.sv"
LOGIC = ROOT / "tests" / "logic"


def run_bench(bench, folder):
    image = folder / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL), str(LOGIC / f"{bench}.sv")],
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)


def summary(output):
    found = re.search(r"^(\d+) passed, (\d+) failed$", output, re.M)
    assert found, "the bench printed no summary:\n" + output[-2000:]
    return int(found[1]), int(found[2])


def test_bench_passes(tmp_path):
    done = run_bench("tb_cal_ctrl", tmp_path)
    passed, failed = summary(done.stdout)
    assert failed == 0, done.stdout
    assert passed >= 36
    assert done.returncode == 0


@pytest.mark.parametrize("setting", ["LEAD_FAST=0", "ATTEMPTS_FAST=4", "ATTEMPTS_LOWNOISE=2"])
def test_bad_parameters_stop_elaboration(tmp_path, setting):
    done = subprocess.run(["iverilog", "-g2012", "-s", "cal_ctrl", f"-Pcal_ctrl.{setting}",
                           "-o", str(tmp_path / "cal_ctrl.vvp"), str(RTL)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "attempt cap" in done.stdout + done.stderr


def test_synthesis(tmp_path):
    log = tmp_path / "synth.log"
    subprocess.run(["yosys", "-q", "-l", str(log), "-p", f"read_slang {RTL}; synth -top cal_ctrl; stat"],
                   check=True, capture_output=True, text=True, timeout=600)
    text = log.read_text()
    assert "Found and reported 0 problems" in text
    assert "$_DLATCH" not in text
    cells = [int(count) for count in re.findall(r"^\s+(\d+) cells$", text, re.M)]
    assert cells and 100 < cells[-1] < 1000
