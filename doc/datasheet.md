# ANTIL datasheet

ANTIL is a differential Class-E power amplifier for 1.85 to 1.91 GHz on IHP SG13G2, driven by an injection-locked
LC oscillator that is locked by the transceiver's carrier. At power-up the calibration logic sets the oscillator's
6-bit capacitor bank so that its free-running frequency lies close to the carrier given in TARGET. The output is
single-ended into 50 ohm through an on-chip lumped hybrid balun. Output power follows the square of the drain
supply VDR, which the radio sets between 0.8 and 0.9 V.

The figures here are simulated in ngspice with the kit's corner models. The driver core is its extracted layout,
and the other blocks are schematics with junction areas and estimated wire loads. Coils are lumped models, an
inductance in series with its loss at 1.88 GHz (Q 12 in the tank, Q 15 for chokes and balun), with no
self-resonance. Figures marked as from the model come from the real-number model described below.

## Blocks

| Block | Source | Function |
|---|---|---|
| antil_core | spice/antil_core.sp, layout/antil_core.tcl | cross-coupled lv pair, injection pair, tail mirrors, 6-bit bank of cap_cmim units, drawn in Magic |
| coil | spice/coil.sp | lumped coil with its series loss |
| predriver | spice/predriver.sp | lv inverter chain, self-biased hv stage, PA_EN level shift, hv NAND and final inverter, one a side |
| pa_stage | spice/pa_stage.sp | 440 um sg13_hv switches with a 400 um cross-coupled assisting pair |
| output_network | spice/output_network.sp | 2 nH drain chokes, lattice hybrid balun and DC block into 50 ohm |
| prescaler | spice/prescaler.sp | TSPC divide-by-16 with PS_EN |
| antil_cal | rtl/antil_cal.sv | calibration logic on sg13g2_stdcell |
| antil_model | model/antil_model.sv | real-number model of the analog blocks |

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

## Operating sequence

1. The supplies and IBIAS come up with RST_N low. Every output of the logic is low, so the oscillator, prescaler,
   injection and output stage are off and B is 0.
2. RST_N is released. The logic enables the oscillator and prescaler, waits 6 reference cycles for the tank to
   start (14.8 ns from rest at slow_cold), and searches the bank code against TARGET with injection and the output
   stage off. The pre-driver keeps switching, so the tank sees the same load as while transmitting.
3. DONE rises. PS_EN falls and INJ_EN and PA_EN rise together. The carrier must be present at RFIN by then. The
   driver pulls into lock within a few tens of nanoseconds, and OUT carries the carrier.
4. The radio sets the output power with VDR. Output power rises by about 1 dB from 0.8 to 0.9 V (table below).
5. A new carrier needs a new code. The radio writes TARGET and gives RECAL a rising edge, or resets the logic.
   A radio that stored the code of an earlier calibration at the same carrier can set WARM and STORED to shorten
   the search to its last step.
6. With FAIL high, INJ_EN and PA_EN stay low and the output stage stays off. FAIL is raised when a window saw no
   PSCLK edge or when the final count lies 9 or more counts from TARGET (a carrier outside the tuning range).

Note that PA_EN must never be high while the oscillator is stopped. In that state the switch gates rest high and
the drains draw 97 to 355 mA (rest current, below). The logic never enters it, because OSC_EN stays high after
reset and FAIL holds PA_EN low when PSCLK stops.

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

Each bit from 5 down to 0 is set, counted over 256 reference cycles after 2 cycles of settling, and kept when the
count is at least TARGET minus 2. The offset makes the search round to the nearest code. 3 cycles bring the count
across from the PSCLK domain through a two-flop synchroniser. With the full window the final code is counted once
more. A final count 9 or more from TARGET starts the full search after a WARM start and raises FAIL otherwise.
A die inside the centre error limit of 12 MHz (7.4 counts) can read 8 counts from TARGET because of the window's
quantisation, so 8 counts still pass.

| Sequence | Reference cycles | Time |
|---|---|---|
| full search, full window | 1834 | 70.5 us |
| WARM, full window | 529 | 20.3 us |
| WARM, short window | 16 | 0.62 us |

The cycle counts are from the unit bench of the logic in Icarus (tests/antil_cal_tb.sv). The logic is
synthesised and routed on sg13g2_stdcell by flow/run_flow.sh, with PSCLK constrained at 150 MHz and CLK_REF at
26 MHz. The routed block is shown below (metal layers and placement boundary).

![Routed calibration logic](plots/antil_cal_routed.png)

## Real-number model

model/antil_model.sv is a real-number SystemVerilog model of the analog blocks for chip simulations. It follows
the pins of antil, with the carrier and the output given as frequency, phase and amplitude.

| Port | Direction | Type | Function |
|---|---|---|---|
| B | in | logic [5:0] | bank code |
| OSC_EN, INJ_EN, PA_EN, PS_EN | in | logic | enables |
| RFIN_HZ | in | real | carrier frequency in Hz, 0 for no carrier |
| RFIN_PHASE | in | real | carrier phase in rad |
| VDR | in | real | drain supply in V |
| PSCLK | out | logic | oscillator divided by 16, low while PS_EN or OSC_EN is low |
| OUT_AMPLITUDE | out | real | peak output voltage into 50 ohm, 0 while PA_EN is low |
| OUT_PHASE | out | real | output phase against the carrier in rad, constant when locked |
| OUT_HZ | out | real | instantaneous oscillator frequency |

The free-running frequency of code c is F_CODE0 / sqrt(1 + s + CURVATURE s^2), where s is the sum of the
capacitance shares of the set bits. With injection the phase phi of the oscillator against the carrier obeys
Adler's equation, d(phi)/dt = 2 pi (f_free - f_inj) - 2 pi LOCK_HZ sin(phi), integrated in 0.1 ns steps. It locks
at sin(phi) = (f_free - f_inj) / LOCK_HZ and slips outside that range. Without injection PSCLK edges fall exactly
at every eighth oscillator cycle, so a count window of the logic holds the right count. The output peak is
AMPLITUDE_SLOPE (VDR - KNEE_V), so output power goes as the square of the drain supply less a fitted loss. The
functions pout_w(vdr), pdc_w(vdr) and pae_pct(vdr) give output power, DC power of all supplies and PAE while
transmitting.

| Parameter | Fitted from |
|---|---|
| F_CODE0, SHARE0 to SHARE5, CURVATURE | code 0 and each bit alone, curvature met at code 63, checked at codes 21 and 42 |
| LOCK_HZ | the tank phase against RFIN before and after a 15 MHz step of the carrier while locked |
| AMPLITUDE_SLOPE, KNEE_V, OUT_PHASE_RAD | output fundamental at 0.8 and 0.9 V drain while locked |
| DRAIN_OFFSET_A, DRAIN_SLOPE, CORE_POWER_W, PREDRIVER_POWER_W | supply currents at 0.8 and 0.9 V drain |
| PIN_DBM | available carrier power of the fit, -6 dBm |

A testbench hands the parameters as `antil_model #(`include "typical.svh") model (...)`. The model bench
(bench/model.py) fits them at each corner on the transistors, and model/parameters/ holds copies for the four
corners, made by `make model-parameters` from its runs. The model reads no file.

An input that changes takes effect at the end of the model's current step, the next prescaler edge (at most
4.4 ns) while it counts, 1 ns while the output or injection is enabled and 0.1 ns while injected. An idle model
wakes on any input change. The model has no start-up transient (its oscillator runs as soon as OSC_EN is high), no amplitude dynamics and no
dependence of the lock range on carrier level. Its lock range and power hold at -6 dBm, and its supply figures
hold only while transmitting.

<!-- model: begin -->
<!-- model: end -->

## Characteristics

Every figure below comes from one whole `.ci/run` in a fresh clone, at 0.8 V drain and -6 dBm unless stated. The
driver core is its extracted layout and the other blocks are schematics. Rows of the specification that are missed
are marked, and each stands in signoff/pending.

<!-- rows: begin -->
<!-- rows: end -->

## Plots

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

## Corner crossings

Each block's shortest bench was run once outside CI at the crossings of the specification's ranges (`make
crossings`, results in doc/crossings.md). Every block works at every crossing: the tank starts, tunes across the
band and stays within the lv stress row, the self-biased stages swing, and the driver locks with the output stage
transmitting. The misses are those of the listed rows. Output power is 10.76 dBm with slow MOS and fast passives,
as at slow_hot, and PAE misses 25% at every crossing. With fast MOS and slow passives the total DC power is
176.3 mW at 0.8 V drain and 2.75 V pre-driver. The dc_power row is stated at typical only, so this case is listed
here and is not a row.
