"""Writes the made-up model bench tables under tests/cases/model_out, which the plot tests read.

    python3 tests/cases/write_model_cases.py

The frequencies follow a bank that adds capacitance linearly with the code between the ends of each corner, and the
power follows the square of the drain supply. Neither comes from a simulation.
"""

import math
from pathlib import Path

OUT = Path(__file__).resolve().parent / "model_out" / "spec" / "model"

# code 0 and code 63 in GHz
ENDS = {"typical": (2.133, 1.672), "slow_cold": (2.062, 1.602), "slow_hot": (2.058, 1.601), "fast_cold": (2.215, 1.753)}
POWER = {"typical": (14.1, 20.3), "slow_cold": (13.8, 23.5), "slow_hot": (10.6, 14.6), "fast_cold": (14.9, 18.2)}
SIMULATED = (0, 1, 2, 4, 8, 16, 32, 63, 15, 21, 31, 42)


def frequency(corner, code):
    high, low = ENDS[corner]
    inverse_square = 1 / high**2 + code / 63 * (1 / low**2 - 1 / high**2)
    return 1 / math.sqrt(inverse_square)


def main():
    for corner in ENDS:
        folder = OUT / corner
        folder.mkdir(parents=True, exist_ok=True)
        lines = ["code,f_ghz,simulated,f_simulated_ghz"]
        for code in range(64):
            f_ghz = frequency(corner, code)
            if code in SIMULATED:
                # simulated codes sit up to 1 MHz off the table
                lines.append(f"{code},{f_ghz:.6f},1,{f_ghz + 0.001 * math.sin(code):.6f}")
            else:
                lines.append(f"{code},{f_ghz:.6f},0,")
        (folder / "tuning_table.csv").write_text("\n".join(lines) + "\n")

        pout, pae = POWER[corner]
        lines = ["source,vdr,pout_dbm,pae_pct"]
        for vdr in (0.8, 0.85, 0.9):
            lines.append(f"transistors,{vdr},{pout + 20 * math.log10(vdr / 0.8) + 0.2:.2f},{pae - 0.4:.2f}")
        for step in range(11):
            vdr = 0.8 + step * 0.01
            lines.append(f"model,{vdr:.2f},{pout + 20 * math.log10(vdr / 0.8):.2f},{pae + 10 * (vdr - 0.8):.2f}")
        (folder / "model_curves.csv").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
