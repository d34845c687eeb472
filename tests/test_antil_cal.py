import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "antil_cal_tb.sv"
DESIGN = ROOT / "rtl" / "antil_cal.sv"
CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed, so the logic bench cannot run"
    return path


def test_antil_cal_bench(tmp_path):
    image = tmp_path / "antil_cal_tb.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(image), str(BENCH), str(DESIGN)],
        capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=300)
    print(run.stdout)
    assert run.returncode == 0, run.stderr

    closing = CLOSING.findall(run.stdout)
    assert closing, "the bench printed no closing line"
    passed, failed = (int(value) for value in closing[-1])
    cases = [line for line in run.stdout.splitlines() if line.startswith(("PASS ", "FAIL "))]
    assert passed + failed == len(cases), "the closing line does not match the cases"
    assert passed > 0 and failed == 0, "\n".join(line for line in cases if line.startswith("FAIL "))
