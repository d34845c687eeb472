"""Centre error after the calibration logic's full-window search on this sample's tuning curve."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bench.antil_runs import ROOT, Bench
from measure.waveform import MeasureError

CHANNELS = 301
LINE = re.compile(r"channel (\d+) carrier ([\d.]+) target (\d+) code (\d+) fail (\d)")


def search_every_channel(folder, tuning):
    table = os.path.join(folder, "tuning_table.txt")
    with open(table, "w") as handle:
        handle.writelines(f"{tuning[code]:.6f}\n" for code in range(64))
    binary = os.path.join(folder, "trim_search.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, os.path.join(ROOT, "bench", "trim_search.sv"),
                    os.path.join(ROOT, "rtl", "antil_cal.sv")], check=True)
    result = subprocess.run(["vvp", "-n", binary, f"+table={table}"], capture_output=True, text=True,
                            check=True, timeout=1800)
    channels = [LINE.match(line) for line in result.stdout.splitlines()]
    channels = [match for match in channels if match]
    if len(channels) != CHANNELS:
        raise MeasureError(f"the search reported {len(channels)} of {CHANNELS} channels")
    return [(float(match[2]), int(match[4]), int(match[5])) for match in channels]


def main():
    bench = Bench()
    tuning = bench.free_run(list(range(64)), tag="trim")
    for code in range(64):
        print(f"code {code}: {tuning[code] / 1e9:.6f} GHz")
    steps = [tuning[code] - tuning[code + 1] for code in range(63)]
    channels = search_every_channel(bench.folder, tuning)
    errors = [(abs(tuning[code] - carrier), carrier, code) for carrier, code, _ in channels]
    worst = max(errors)
    print(f"worst channel: {worst[1] / 1e9:.4f} GHz on code {worst[2]}")
    print(f"smallest_step_mhz = {min(steps) / 1e6:.4g}")
    print(f"largest_step_mhz = {max(steps) / 1e6:.4g}")
    print(f"failed_channels = {sum(fail for _, _, fail in channels)}")
    print(f"centre_error_mhz = {worst[0] / 1e6:.4g}")


if __name__ == "__main__":
    main()
