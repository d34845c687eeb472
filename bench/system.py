"""Whole IP with the calibration logic co-simulated: warm start on the short window, then lock."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np

from bench.antil_runs import ROOT, STEP, TANK_FLOOR_V, Bench, expand
from bench.cosim import model_line, place_logic
from measure.fundamental import fundamental_power_dbm
from measure.lock import is_locked
from measure.rawfile import read_raw, vector
from measure.waveform import MeasureError

# INJ_EN rises near 0.70 us after the 6-cycle start wait and one short-window step
STOP = 0.78e-6
LOCK_FROM = 0.725e-6
VVP = os.path.join(ROOT, "build", "rtl", "antil_cal.vvp")
# a transmitting output stage, far above the idle row's -30 dBm
OUT_FLOOR_DBM = 0.0
PINS = ["b5", "b4", "b3", "b2", "b1", "b0", "osc_en", "ps_en", "inj_en", "pa_en", "done", "fail"]


def bisect_stored(bench):
    """Bits 5 to 1 by free-running runs, each kept while the frequency stays at or above the carrier."""
    if not bench.fc > 0:
        raise MeasureError("no carrier frequency given")
    stored = 0
    for weight in (32, 16, 8, 4, 2):
        trial = stored + weight
        frequency = bench.free_run([trial], tag=f"bisect_{trial}")[trial]
        if not frequency > 0:
            raise MeasureError(f"code {trial} gave no frequency")
        print(f"bisection: code {trial} runs at {frequency / 1e9:.6f} GHz")
        if frequency >= bench.fc:
            stored = trial
    return stored


def main():
    bench = Bench()
    logic = place_logic(VVP, bench.folder)
    stored = bisect_stored(bench)

    deck = os.path.join(bench.folder, "system.sp")
    text = expand(os.path.join(ROOT, "bench", "system.sp"))
    saves = " ".join(f"v({pin})" for pin in PINS + ["xdut.tp", "xdut.tn", "rfin", "out"])
    with open(deck, "w") as handle:
        handle.write(text)
        handle.write(model_line("calibration", logic) + "\n")
        handle.write(f".include {bench.header}\n.include {bench.netlist}\n")
        handle.write(f".param stored={stored}\n.options klu\n")
        handle.write(f".control\nset filetype=binary\nsave {saves}\ntran {STEP} {STOP:.4g}\nwrite system.raw\n.endc\n.end\n")
    bench.run_deck("system", cosim=True)

    plots = read_raw(os.path.join(bench.folder, "system.raw"))
    time = plots["time"]
    level = bench.vdd / 2
    final = {pin: int(vector(plots, pin)[-1] > level) for pin in PINS}
    code = sum(final[f"b{bit}"] << bit for bit in range(6))
    done_rise = np.nonzero(vector(plots, "done") > level)[0]
    injection_rise = np.nonzero(vector(plots, "inj_en") > level)[0]
    tank = vector(plots, "xdut.tp") - vector(plots, "xdut.tn")

    # the final code's own free-running frequency sets how long a span proves lock
    f_free = bench.free_run([code], tag="final")[code]
    lock = is_locked(time, tank, vector(plots, "rfin"), bench.fc, LOCK_FROM, TANK_FLOOR_V, f_free)

    injection_on = injection_rise.size and time[injection_rise[0]] < LOCK_FROM
    working = (final["done"] and not final["fail"] and final["inj_en"] and final["pa_en"]
               and not final["ps_en"] and code >> 1 == stored >> 1 and injection_on and lock.locked)
    cycles = int((time[-1] - LOCK_FROM) * bench.fc)
    pout = fundamental_power_dbm(time, vector(plots, "out"), bench.fc, 50.0, cycles, time[-1])
    working = working and pout >= OUT_FLOOR_DBM
    print(f"stored_code = {stored}")
    print(f"final_code = {code}")
    print(f"done = {final['done']}")
    print(f"fail = {final['fail']}")
    if done_rise.size:
        print(f"t_done_ns = {time[done_rise[0]] * 1e9:.5g}")
    if injection_rise.size:
        print(f"t_inj_en_ns = {time[injection_rise[0]] * 1e9:.5g}")
    print(f"f_free_ghz = {f_free / 1e9:.6g}")
    print(f"pout_dbm = {pout:.4g}")
    print(f"phase_drift_rad = {lock.drift:.4g}")
    print(f"phase_limit_rad = {lock.limit:.4g}")
    print(f"locked = {int(working)}")


if __name__ == "__main__":
    main()
