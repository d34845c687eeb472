# ANTIL datasheet

ANTIL is a differential Class-E power amplifier for 1.85 to 1.91 GHz on IHP SG13G2, driven by an injection-locked
LC oscillator that is locked by the transceiver's carrier. At power-up the calibration logic sets the oscillator's
6-bit capacitor bank so that its free-running frequency lies close to the carrier given in TARGET. The output is
single-ended into 50 ohm through an on-chip lumped hybrid balun.

The figures here are from the schematic, simulated in ngspice with the kit's corner models, estimated wire loads and
junction areas. Coils are lumped models, an inductance in series with its loss at 1.88 GHz (Q 12 in the tank, Q 15
for chokes and balun), with no self-resonance. No block is drawn yet.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | driver core, prescaler, lv pre-driver stages, logic |
| VPD | supply | 2.25 to 2.75 V | hv pre-driver stages |
| VDR | supply | 0.8 to 0.9 V | Class-E drains through the chokes |
| IBIAS | in | 100 uA into the diode | bias of both tail mirrors |
| RFIN | in | -6 dBm from 50 ohm | carrier for injection, AC coupled |
| OUT | out | 50 ohm | output, DC blocked |
| B5 to B0 | in | VDD CMOS | bank code, 1 switches a bit in and lowers the frequency |
| OSC_EN, INJ_EN, PA_EN, PS_EN | in | VDD CMOS | oscillator tail, injection tail, output stage, prescaler |
| PSCLK | out | VDD CMOS | oscillator divided by 16 |

## Calibration logic

| Port | Direction | Width | Function |
|---|---|---|---|
| CLK_REF | in | 1 | 26 MHz reference |
| RST_N | in | 1 | asynchronous reset, released synchronously in each clock domain |
| PSCLK | in | 1 | prescaled oscillator, up to 150 MHz |
| TARGET | in | 11 | full-window count of the carrier, round(fc x 256 / 416 MHz), 1138 to 1175 in band |
| SHORT_WIN | in | 1 | 4-cycle window, the count multiplied by 64 before it is compared |
| WARM | in | 1 | start from STORED and search bit 0 only |
| STORED | in | 6 | code from an earlier calibration at the same carrier |
| RECAL | in | 1 | a rising edge after DONE starts a new calibration with the inputs sampled again |
| B | out | 6 | bank code |
| OSC_EN, PS_EN, INJ_EN, PA_EN | out | 1 | enables of the analog blocks |
| DONE | out | 1 | calibration ended |
| FAIL | out | 1 | a window saw no PSCLK edge, or the final count is 9 or more from TARGET |

After reset the logic waits 6 reference cycles with the oscillator and prescaler enabled and INJ_EN and PA_EN low.
Each bit from 5 down to 0 is then set, counted over 256 reference cycles after 2 cycles of settling, and kept when
the count is at least TARGET minus 2; 3 cycles bring the count across from the PSCLK domain. With the full window
the final code is counted once more. A final count 9 or more from TARGET starts the full search after a WARM start
and raises FAIL otherwise. A die inside the centre error limit of 12 MHz (7.4 counts) can read 8 counts from TARGET
because of the window's quantisation, so 8 counts still pass. At the end PS_EN falls and INJ_EN, PA_EN and DONE
rise. With FAIL, INJ_EN and PA_EN stay low.

| Sequence | Reference cycles | Time |
|---|---|---|
| full search, full window | 1834 | 70.5 us |
| WARM, full window | 529 | 20.3 us |
| WARM, short window | 16 | 0.62 us |

A code is valid only for the carrier in TARGET. A channel change needs a new calibration, started by RECAL or by
reset. The cycle counts are from the logic bench in Icarus (tests/antil_cal_tb.sv).

## Bank and layout

The driver core is drawn in Magic by layout/antil_core.tcl from the kit's device generators, and every bench that
includes it simulates its extraction. The cross-coupled pair and the injection pair are ABBA common-centroid rows
with dummies, each in its own isolated p-well over a deep n-well tied to VDD. The pair's well is tapped at 0.49
VDD and the injection pair's at 0.4 VDD from decoupled taps of the bias string. The bank halves mirror each other
about the tank's axis, one column for each bit. Each bit node carries 23 to 29 fF of wiring, bias resistor and
junction capacitance whatever the bit's size, so the unit MIM grows from 5.1 um a side at bit 5 to 6.15 um at bit 0
to keep the extracted steps binary. The core measures 1.74e5 um2 (signoff run of signoff/antil_core.toml, DRC
clean, LVS matched).

![Driver core layout](plots/core_layout.png)

Step of each bit alone from code 0, extracted core with the other blocks as schematics, trim bench at slow_cold on
the nominal sample:

| Bit | 0 | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| Step from code 0 (MHz) | 10.3 | 20.54 | 40.32 | 79.13 | 150.1 | 271.5 |

Taken as capacitance (1/f^2), each bit's step is 1.99 to 2.02 times the bit below.

## Characteristics

Schematic figures at 0.8 V drain and -6 dBm unless stated, each from `signoff sim signoff/antil.toml BENCH` at the
corner given; the lock range at -12 dBm is from a whole `signoff run`. Rows of the specification that are missed
are marked.

| Figure | typical | slow_cold | slow_hot | fast_cold | Specification |
|---|---|---|---|---|---|
| Output power at 1.85 / 1.91 GHz (dBm) | 14.09 / 14.08 | 13.84 / 13.79 | 10.85 / 10.44 (missed) | 14.85 / 14.89 | at least 13 |
| PAE at 1.85 / 1.91 GHz (%) | 20.5 / 20.1 (missed) | 23.8 / 23.4 (missed) | 15.2 / 14.2 (missed) | 18.4 / 18.1 (missed) | at least 25 |
| VDD / VPD / VDR power at 1.85 GHz (mW) | 8.5 / 51.8 / 63.7 | 6.7 / 35.2 / 58.9 | 6.7 / 30.1 / 41.6 | 10.5 / 75.7 / 78.4 | |
| DC power at 0.9 V drain, 1.85 / 1.91 GHz (mW) | 138.2 / 140.3 | | | | at most 150 at typical |
| Peak drain-source / drain-gate at 0.9 V drain (V) | | | | 2.17 / 2.63 | at most 3.3 at fast_cold |
| Free-running, code 0 (GHz), nominal and 8 samples | 2.107 to 2.109 | 2.024 to 2.026 | 2.022 to 2.024 | 2.202 to 2.204 | at least 1.95 |
| Free-running, code 63 (GHz), nominal and 8 samples | 1.644 to 1.645 | 1.571 to 1.572 | 1.570 to 1.571 | 1.728 to 1.729 | at most 1.81 |
| Idle output, PA_EN low (dBm) | -53.9 | -57.8 | -55.6 | -52.6 | at most -30 |
| Lock range at 1.88 GHz (MHz) | 77.9 | 76.1 | 74.4 | 79.8 | at least 60 |
| Lock range at 1.88 GHz, -12 dBm (MHz) | 43.6 | 48.3 | 41.6 | 44.9 | stretch, at least 30 |
| Centre error, worst of 301 channels (MHz) | | 7.5 to 9.5 over 8 samples | | | at most 12 at slow_cold |
| Channels that raised FAIL, of 301 | | 0 in each of 8 samples | | | none (project row) |
| Start-up from rest (ns) | | 17.2 | | | at most 200 at slow_cold |
| Locked after a warm start of the logic | locked | locked | locked | locked | locked |
| Peak lv terminal voltage, calibration state (V) | 1.75 | 1.58 | 1.58 | 1.92 (missed) | at most 1.5 at fast_cold |

The lv stress figure is the largest voltage between any two terminals of a driver-core device, bulk included. At
fast_cold it is the drain-to-bulk voltage of the cross-coupled pair, whose drains swing 0.56 V above VDD. In a
scratch run of the core alone at fast_cold, with a stand-in pre-driver load, the largest drain-to-source,
gate-to-source or gate-to-drain voltage was 1.45 V, on an injection device while locked.
