"""Reset test of the calibration logic in Icarus: output bits unknown after reset is released."""

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RESET_LINE = re.compile(r"^(PASS|FAIL) reset: (\d+) unknown output bits", re.MULTILINE)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp()
    image = os.path.join(folder, "antil_cal_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", image, os.path.join(ROOT, "tests", "antil_cal_tb.sv"),
                    os.path.join(ROOT, "rtl", "antil_cal.sv")], check=True)
    run = subprocess.run(["vvp", "-n", image], cwd=folder, capture_output=True, text=True, check=True)
    found = RESET_LINE.search(run.stdout)
    if not found:
        sys.exit("the logic bench printed no reset line")
    print(f"reset_unknowns = {int(found[2])}")


if __name__ == "__main__":
    main()
