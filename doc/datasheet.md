# ANTIL datasheet

ANTIL is a differential Class-E power amplifier for 1.85 to 1.91 GHz on IHP SG13G2, driven by an injection-locked
LC oscillator that is locked by the transceiver's carrier. At power-up the calibration logic sets the oscillator's
6-bit capacitor bank so that its free-running frequency lies close to the carrier given in TARGET. The output is
single-ended into 50 ohm through an on-chip lumped hybrid balun.

The figures here are simulated in ngspice with the kit's corner models. The driver core is its extracted layout,
and the other blocks are schematics with junction areas and estimated wire loads. Coils are lumped models, an
inductance in series with its loss at 1.88 GHz (Q 12 in the tank, Q 15 for chokes and balun), with no
self-resonance.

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

Every figure below comes from one whole `.ci/run` in a fresh clone, at 0.8 V drain and -6 dBm unless stated. The
driver core is its extracted layout and the other blocks are schematics. Rows of the specification that are missed
are marked, and each stands in signoff/pending.

| Figure | typical | slow_cold | slow_hot | fast_cold | Specification |
|---|---|---|---|---|---|
| Output power at 1.85 / 1.91 GHz (dBm) | 14.10 / 14.08 | 13.85 / 13.79 | 10.84 / 10.41 (missed) | 14.86 / 14.89 | at least 13 |
| PAE at 1.85 / 1.91 GHz (%) | 20.47 / 20.20 (missed) | 23.72 / 23.37 (missed) | 15.13 / 14.08 (missed) | 18.32 / 18.12 (missed) | at least 25 |
| VDD / VPD / VDR power at 1.85 GHz (mW) | 8.7 / 51.8 / 63.7 | 7.0 / 35.2 / 59.0 | 6.9 / 30.1 / 41.6 | 10.7 / 75.8 / 79.2 | |
| Output power at 0.9 V drain, 1.85 / 1.91 GHz (dBm) | 15.10 / 15.08 | | | 15.99 / 16.03 | |
| DC power at 0.9 V drain, 1.85 / 1.91 GHz (mW) | 138.4 / 139.8 | | | 180.6 / 184.0 | at most 150 at typical |
| Peak drain-source / drain-gate at 0.9 V drain (V) | | | | 2.77 / 2.95 | at most 3.3 at fast_cold |
| Free-running, code 0 (GHz), nominal and 8 samples | 2.132 to 2.133 | 2.061 to 2.063 | 2.058 to 2.059 | 2.214 to 2.216 | at least 1.95 |
| Free-running, code 63 (GHz), nominal and 8 samples | 1.672 to 1.673 | 1.602 | 1.600 to 1.601 | 1.752 to 1.753 | at most 1.81 |
| Idle output, PA_EN low (dBm) | -53.8 | -57.7 | -55.5 | -52.6 | at most -30 |
| Lock range at 1.88 GHz, proven lower bound (MHz) | 68.73 | 68.73 | 68.73 | 68.73 | at least 60 |
| Lock range at 1.88 GHz, -12 dBm, proven lower bound (MHz) | 42.34 | 42.34 | 42.35 | 45.34 | stretch, at least 30 |
| Centre error, worst of 301 channels (MHz) | | 5.94 to 6.41 over 8 samples | | | at most 12 at slow_cold |
| Channels that raised FAIL, of 301 | | 0 in each of 8 samples | | | none (project row) |
| Start-up from rest (ns) | | 14.83 | | | at most 200 at slow_cold |
| Settled tank amplitude, differential (V) | | 0.717 | | | at least 0.3 (project row) |
| Locked after a warm start of the logic | locked | locked | locked | locked | locked |
| Output power at OUT in that run (dBm) | 13.86 | 12.99 | 9.30 | 16.03 | at least 0 for lock |
| Peak lv terminal voltage, calibration state (V) | | | | 1.385 | at most 1.5 at fast_cold (project row) |
| Peak lv terminal voltage, locked (V) | 1.328 | 1.381 | 1.302 | 1.409 | at most 1.5 at fast_cold (project row) |
| VDR current at rest, PA_EN low / tank stopped, 0.9 V drain (mA) | | | under 0.001 / 97.3 | under 0.001 / 355.5 (missed) | at most 1 (project row) |

The lock range is the sum of the edges that one locked run a side proves, each less the detector's bound (about
1.6 MHz over the 36 ns that each run observes). The runs are placed 36 MHz from the free-running frequency
(27 MHz at -12 dBm) and step 3 MHz inwards only when they slip, so the figure is a lower bound set by that
placement. At -6 dBm every corner locked at the first placement on both sides.

The lv stress figure is the largest voltage between any two terminals of a driver-core device, bulk included, over
the whole run. Both pairs sit in isolated p-wells, so the drain-to-bulk voltage of the cross-coupled pair no
longer sets it.

The first lv stage of the pre-driver swings 89% of VDD and the self-biased hv stage 96% of VPD after the tank
starts at slow_cold (startup bench).

With PA_EN low the switch gates are held at VSS. With PA_EN high and the tank stopped, the self-biased hv stage
rests at its trip point, the switch gates rise to VPD and the drains draw 97 to 355 mA through the chokes. The
calibration logic never asks for that state (OSC_EN stays high after reset, and FAIL holds PA_EN low when PSCLK
stops), but a fault that stops the oscillator while transmitting would. Output paths that rest safely were
tried and stopped transmitting at slow_hot (doc/pa_sweep.md and doc/failures.md).

![Drain and gate waveforms](plots/pa_waveforms.png)

## Corner crossings

Each block's shortest bench was run once outside CI at the crossings of the specification's ranges (`make
crossings`, results in doc/crossings.md). Every block works at every crossing: the tank starts, tunes across the
band and stays within the lv stress row, the self-biased stages swing, and the driver locks with the output stage
transmitting. The misses are those of the listed rows. Output power is 10.76 dBm with slow MOS and fast passives,
as at slow_hot, and PAE misses 25% at every crossing. With fast MOS and slow passives the total DC power is
176.3 mW at 0.8 V drain and 2.75 V pre-driver. The dc_power row is stated at typical only, so this case is listed
here and is not a row.
