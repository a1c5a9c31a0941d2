import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "cal_ctrl.sv"
LOGIC = ROOT / "tests" / "logic"


def run_bench(bench, rtl, folder):
    image = folder / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(rtl), str(LOGIC / f"{bench}.sv")],
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)


def summary(output):
    found = re.search(r"^(\d+) passed, (\d+) failed$", output, re.M)
    assert found, "the bench printed no summary:\n" + output[-2000:]
    return int(found[1]), int(found[2])


def test_bench_passes(tmp_path):
    done = run_bench("tb_cal_ctrl", RTL, tmp_path)
    passed, failed = summary(done.stdout)
    assert failed == 0, done.stdout
    assert passed >= 31
    assert done.returncode == 0


def test_reset_leaves_no_unknown_output(tmp_path):
    done = run_bench("tb_cal_ctrl_reset", RTL, tmp_path)
    found = re.search(r"^unknown_outputs = (\d+)$", done.stdout, re.M)
    assert found, done.stdout
    assert int(found[1]) == 0
    assert done.returncode == 0


def test_bench_catches_planted_fault(tmp_path):
    copy = tmp_path / "cal_ctrl.sv"
    shutil.copy(RTL, copy)
    subprocess.run(["patch", "-s", str(copy), str(LOGIC / "fault_trimmed_side.patch")], check=True)
    done = run_bench("tb_cal_ctrl", copy, tmp_path)
    passed, failed = summary(done.stdout)
    assert failed > 0
    assert done.returncode != 0


def test_synthesis(tmp_path):
    log = tmp_path / "synth.log"
    subprocess.run(["yosys", "-q", "-l", str(log), "-p", f"read_slang {RTL}; synth -top cal_ctrl; stat"],
                   check=True, capture_output=True, text=True, timeout=600)
    text = log.read_text()
    assert "Found and reported 0 problems" in text
    assert "$_DLATCH" not in text
    cells = [int(count) for count in re.findall(r"^\s+(\d+) cells$", text, re.M)]
    assert cells and 100 < cells[-1] < 1000
