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
| predriver | spice/predriver.sp | lv inverter chain, self-biased hv stage, hv NAND and final inverter, one a side, parked at the rails while OSC_EN is low |
| pa_enable | spice/pa_enable.sp | activity detector on the two taps, fail-safe hv enable and run signals that read disabled without VDD |
| pa_stage | spice/pa_stage.sp | 440 um sg13_hv switches with a 400 um cross-coupled assisting pair |
| output_network | spice/output_network.sp | 2 nH drain chokes, lattice hybrid balun and DC block into 50 ohm |
| prescaler | spice/prescaler.sp | TSPC divide-by-16 with PS_EN |
| decoupling | spice/decoupling.sp | cap_cmim on the drain node (150 pF), VPD and VDD (75 pF each, 50 pF of it behind 4.4 ohm) |
| antil_cal | rtl/antil_cal.sv | calibration logic on sg13g2_stdcell |
| antil_model | model/antil_model.sv | real-number model of the analog blocks |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | driver core, prescaler, lv pre-driver stages, activity detector, logic |
| VSS | supply | 0 V | ground of every block |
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
4. The radio sets the output power with VDR. Output power rises by about 1 dB from 0.8 to 0.9 V (plots below).
5. A new carrier needs a new code. The radio writes TARGET and gives RECAL a rising edge, or resets the logic.
   A radio that stored the code of an earlier calibration at the same carrier can set WARM and STORED to shorten
   the search to its last step.
6. With FAIL high, INJ_EN and PA_EN stay low and the output stage stays off. FAIL is raised when a window saw no
   PSCLK edge or when the final count lies 9 or more counts from TARGET (a carrier outside the tuning range).

PA_EN enables the output stage only while the tank swings. An activity detector on the pre-driver's two taps
holds the enable off until their difference swings, and releases it within about 30 ns of the swing stopping, so
a stopped or never-started oscillator with PA_EN high leaves the switch gates at VSS (Integration, below).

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
| RFIN_DBM | in | real | available carrier power in dBm from 50 ohm |
| VDR | in | real | drain supply in V |
| PSCLK | out | logic | oscillator divided by 16, low while PS_EN or OSC_EN is low |
| OUT_AMPLITUDE | out | real | peak output voltage into 50 ohm, 0 while PA_EN is low |
| OUT_PHASE | out | real | output phase against the carrier in rad, constant when locked |
| OUT_HZ | out | real | instantaneous oscillator frequency |

The free-running frequency of code c is F_CODE0 / sqrt(1 + s + CURVATURE s^2), where s is the sum of the
capacitance shares of the set bits. With injection the phase phi of the oscillator against the carrier obeys
Adler's equation, d(phi)/dt = 2 pi (f_free - f_inj) - 2 pi LOCK_HZ sin(phi), integrated in 0.1 ns steps. It locks
at sin(phi) = (f_free - f_inj) / LOCK_HZ and slips outside that range. LOCK_HZ holds at PIN_DBM and is scaled by
10^(LOCK_EXPONENT (RFIN_DBM - PIN_DBM) / 20), the carrier amplitude to the power LOCK_EXPONENT. Without injection
PSCLK edges fall exactly at every eighth oscillator cycle, so a count window of the logic holds the right count.
The output peak is AMPLITUDE_SLOPE (VDR - KNEE_V), so output power goes as the square of the drain supply less a
fitted loss. The functions pout_w(vdr), pdc_w(vdr) and pae_pct(vdr) give output power, DC power of all supplies and
PAE while transmitting.

| Parameter | Fitted from |
|---|---|
| F_CODE0, SHARE0 to SHARE5, CURVATURE | code 0 and each bit alone, curvature met at code 63, checked at codes 21 and 42 |
| LOCK_HZ | the tank phase against RFIN before and after a 15 MHz step of the carrier while locked |
| AMPLITUDE_SLOPE, KNEE_V, OUT_PHASE_RAD | output fundamental at 0.8 and 0.9 V drain while locked |
| DRAIN_OFFSET_A, DRAIN_SLOPE, CORE_POWER_W, PREDRIVER_POWER_W | supply currents at 0.8 and 0.9 V drain |
| PIN_DBM | available carrier power of the fit, -6 dBm |
| LOCK_EXPONENT | total lock range at -6 and -12 dBm in doc/lock_edges.csv, each edge at the middle of its bracket |

A testbench hands the parameters as `antil_model #(`include "typical.svh") model (...)`. The model bench
(bench/model.py) fits them at each corner on the transistors, and model/parameters/ holds copies for the four
corners, made by `make model-parameters` from its runs and the lock edges. The tool writes nothing unless every
input reads, and it fails on a corner whose lock edge failed rather than fit an exponent without it. The copies in
model/parameters were made before the lock edges were recorded, so they carry no LOCK_EXPONENT and the model uses
its default of 1, Adler's linear law. The model reads no file.

The model stops with $fatal on an input outside the span that its parameters were fitted over, with a small margin.

| Input | Range |
|---|---|
| VDR | 0 to 0.95 V |
| RFIN_HZ | 0, or 0.9 times the lowest to 1.1 times the highest free-running frequency of the bank |
| RFIN_DBM | -13 to -5 dBm, read only while RFIN_HZ is above 0 |

An input that changes takes effect at the end of the model's current step, the next prescaler edge (at most
4.4 ns) while it counts, 1 ns while the output or injection is enabled and 0.1 ns while injected. An idle model
wakes on any input change. The model has no start-up transient (its oscillator runs as soon as OSC_EN is high) and
no amplitude dynamics. Its output power holds at -6 dBm, and its supply figures hold only while transmitting.

The model bench fitted these parameters in the whole CI run on commit a38730d, on the transistors with the driver
core extracted. Output power is compared at 0.85 V drain, between the two fitted points. The model's calibration
ends one code away from the transistor run's code at three corners, because the bench takes the code nearest the
carrier in the summed table and the logic rounds on the count, and the output power hardly depends on the code.

| Corner | LOCK_HZ | Transistors, 0.85 V | Model, 0.85 V | Difference |
|---|---|---|---|---|
| typical | 34.6 MHz | 14.62 dBm, code 30 | 14.62 dBm, code 29 | 0.004 dB |
| slow_cold | 31.4 MHz | 14.33 dBm, code 19 | 14.32 dBm, code 20 | 0.011 dB |
| slow_hot | 32.9 MHz | 11.16 dBm, code 20 | 11.14 dBm, code 20 | 0.020 dB |
| fast_cold | 35.0 MHz | 15.44 dBm, code 42 | 15.45 dBm, code 41 | 0.010 dB |

F_CODE0 is the code 0 column of the bank table below. The fitted LOCK_HZ lies within 3.0 MHz of the edges that
the lock bench proves at -6 dBm (34.3 to 34.4 MHz a side). The copies in model/parameters lie within 1e-5 MHz of
these fits.

## Characteristics

Every figure below comes from one whole `.ci/run` on commit a38730d in a fresh clone, at 0.8 V drain and -6 dBm
unless stated. The driver core is its extracted layout and the other blocks are schematics. The logic rows come
from Icarus and from the routed logic, and model_agreement from the model against the transistors. Rows of the
specification that are missed are marked, and each stands in signoff/pending.

<!-- rows: begin -->
The table below is generated by doc/rows.py from the sign-off output of the whole CI run of .ci/run on commit a38730d in a fresh clone (antil, antil_core), whose verdicts were antil OPEN, antil_core PASS.

| Row | Corner and point | Limit | Figure | Margin | Status | Run |
|---|---|---|---|---|---|---|
| pout | typical, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at least 13 dBm | 14.1 | 1.1 | met | pa, extracted antil_core, other blocks schematic |
| pout | typical, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at least 13 dBm | 14.08 | 1.08 | met | pa, extracted antil_core, other blocks schematic |
| pout | slow_cold, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at least 13 dBm | 13.85 | 0.85 | met | pa, extracted antil_core, other blocks schematic |
| pout | slow_cold, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at least 13 dBm | 13.79 | 0.79 | met | pa, extracted antil_core, other blocks schematic |
| pout | slow_hot, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at least 13 dBm | 10.84 | -2.16 | unmet, pending | pa, extracted antil_core, other blocks schematic |
| pout | slow_hot, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at least 13 dBm | 10.41 | -2.59 | unmet, pending | pa, extracted antil_core, other blocks schematic |
| pout | fast_cold, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at least 13 dBm | 14.86 | 1.86 | met | pa, extracted antil_core, other blocks schematic |
| pout | fast_cold, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at least 13 dBm | 14.89 | 1.89 | met | pa, extracted antil_core, other blocks schematic |
| pae | typical, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at least 25% | 20.47 | -4.53 | unmet, pending | pa, extracted antil_core, other blocks schematic |
| pae | typical, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at least 25% | 20.2 | -4.8 | unmet, pending | pa, extracted antil_core, other blocks schematic |
| pae | slow_cold, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at least 25% | 23.72 | -1.28 | unmet, pending | pa, extracted antil_core, other blocks schematic |
| pae | slow_cold, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at least 25% | 23.37 | -1.63 | unmet, pending | pa, extracted antil_core, other blocks schematic |
| pae | slow_hot, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at least 25% | 15.13 | -9.87 | unmet, pending | pa, extracted antil_core, other blocks schematic |
| pae | slow_hot, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at least 25% | 14.08 | -10.92 | unmet, pending | pa, extracted antil_core, other blocks schematic |
| pae | fast_cold, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at least 25% | 18.32 | -6.68 | unmet, pending | pa, extracted antil_core, other blocks schematic |
| pae | fast_cold, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at least 25% | 18.12 | -6.88 | unmet, pending | pa, extracted antil_core, other blocks schematic |
| pae_stretch | typical, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at least 32% | 20.47 | -11.53 | stretch, unmet | pa, extracted antil_core, other blocks schematic |
| pae_stretch | typical, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at least 32% | 20.2 | -11.8 | stretch, unmet | pa, extracted antil_core, other blocks schematic |
| pae_stretch | slow_cold, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at least 32% | 23.72 | -8.28 | stretch, unmet | pa, extracted antil_core, other blocks schematic |
| pae_stretch | slow_cold, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at least 32% | 23.37 | -8.63 | stretch, unmet | pa, extracted antil_core, other blocks schematic |
| pae_stretch | slow_hot, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at least 32% | 15.13 | -16.87 | stretch, unmet | pa, extracted antil_core, other blocks schematic |
| pae_stretch | slow_hot, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at least 32% | 14.08 | -17.92 | stretch, unmet | pa, extracted antil_core, other blocks schematic |
| pae_stretch | fast_cold, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at least 32% | 18.32 | -13.68 | stretch, unmet | pa, extracted antil_core, other blocks schematic |
| pae_stretch | fast_cold, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at least 32% | 18.12 | -13.88 | stretch, unmet | pa, extracted antil_core, other blocks schematic |
| stress_vds | fast_cold, fc 1.85 GHz, pin -6 dBm, vdr 0.9 V | at most 3.3 V | 2.768 | 0.532 | met | pa, extracted antil_core, other blocks schematic |
| stress_vds | fast_cold, fc 1.91 GHz, pin -6 dBm, vdr 0.9 V | at most 3.3 V | 2.748 | 0.552 | met | pa, extracted antil_core, other blocks schematic |
| stress_vdg | fast_cold, fc 1.85 GHz, pin -6 dBm, vdr 0.9 V | at most 3.3 V | 2.949 | 0.351 | met | pa, extracted antil_core, other blocks schematic |
| stress_vdg | fast_cold, fc 1.91 GHz, pin -6 dBm, vdr 0.9 V | at most 3.3 V | 2.928 | 0.372 | met | pa, extracted antil_core, other blocks schematic |
| dc_power | typical, fc 1.85 GHz, pin -6 dBm, vdr 0.9 V | at most 150 mW | 138.4 | 11.6 | met | pa, extracted antil_core, other blocks schematic |
| dc_power | typical, fc 1.91 GHz, pin -6 dBm, vdr 0.9 V | at most 150 mW | 139.8 | 10.2 | met | pa, extracted antil_core, other blocks schematic |
| lock_range | typical, fc 1.88 GHz, pin -6 dBm | at least 60 MHz | 68.73 | 8.73 | met | lock, extracted antil_core, other blocks schematic |
| lock_range | slow_cold, fc 1.88 GHz, pin -6 dBm | at least 60 MHz | 68.73 | 8.73 | met | lock, extracted antil_core, other blocks schematic |
| lock_range | slow_hot, fc 1.88 GHz, pin -6 dBm | at least 60 MHz | 68.73 | 8.73 | met | lock, extracted antil_core, other blocks schematic |
| lock_range | fast_cold, fc 1.88 GHz, pin -6 dBm | at least 60 MHz | 68.73 | 8.73 | met | lock, extracted antil_core, other blocks schematic |
| lock_range_stretch | typical, fc 1.88 GHz, pin -12 dBm | at least 30 MHz | 38.16 | 8.16 | stretch, met | lock, extracted antil_core, other blocks schematic |
| lock_range_stretch | slow_cold, fc 1.88 GHz, pin -12 dBm | at least 30 MHz | 38.16 | 8.16 | stretch, met | lock, extracted antil_core, other blocks schematic |
| lock_range_stretch | slow_hot, fc 1.88 GHz, pin -12 dBm | at least 30 MHz | 38.17 | 8.17 | stretch, met | lock, extracted antil_core, other blocks schematic |
| lock_range_stretch | fast_cold, fc 1.88 GHz, pin -12 dBm | at least 30 MHz | 38.16 | 8.16 | stretch, met | lock, extracted antil_core, other blocks schematic |
| tuning_low | typical, sample 1 | at most 1.81 GHz | 1.67257 | 0.13743 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | typical, sample 2 | at most 1.81 GHz | 1.67251 | 0.13749 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | typical, sample 3 | at most 1.81 GHz | 1.6721 | 0.1379 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | typical, sample 4 | at most 1.81 GHz | 1.67242 | 0.13758 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | typical, sample 5 | at most 1.81 GHz | 1.67259 | 0.13741 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | typical, sample 6 | at most 1.81 GHz | 1.67247 | 0.13753 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | typical, sample 7 | at most 1.81 GHz | 1.67238 | 0.13762 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | typical, sample 8 | at most 1.81 GHz | 1.67251 | 0.13749 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_cold, sample 1 | at most 1.81 GHz | 1.60232 | 0.20768 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_cold, sample 2 | at most 1.81 GHz | 1.60214 | 0.20786 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_cold, sample 3 | at most 1.81 GHz | 1.60182 | 0.20818 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_cold, sample 4 | at most 1.81 GHz | 1.60226 | 0.20774 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_cold, sample 5 | at most 1.81 GHz | 1.60224 | 0.20776 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_cold, sample 6 | at most 1.81 GHz | 1.60228 | 0.20772 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_cold, sample 7 | at most 1.81 GHz | 1.60192 | 0.20808 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_cold, sample 8 | at most 1.81 GHz | 1.60225 | 0.20775 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_hot, sample 1 | at most 1.81 GHz | 1.60069 | 0.20931 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_hot, sample 2 | at most 1.81 GHz | 1.60051 | 0.20949 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_hot, sample 3 | at most 1.81 GHz | 1.60017 | 0.20983 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_hot, sample 4 | at most 1.81 GHz | 1.60064 | 0.20936 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_hot, sample 5 | at most 1.81 GHz | 1.6006 | 0.2094 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_hot, sample 6 | at most 1.81 GHz | 1.60063 | 0.20937 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_hot, sample 7 | at most 1.81 GHz | 1.6003 | 0.2097 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_hot, sample 8 | at most 1.81 GHz | 1.6006 | 0.2094 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | fast_cold, sample 1 | at most 1.81 GHz | 1.75259 | 0.05741 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | fast_cold, sample 2 | at most 1.81 GHz | 1.75282 | 0.05718 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | fast_cold, sample 3 | at most 1.81 GHz | 1.75217 | 0.05783 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | fast_cold, sample 4 | at most 1.81 GHz | 1.75227 | 0.05773 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | fast_cold, sample 5 | at most 1.81 GHz | 1.75282 | 0.05718 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | fast_cold, sample 6 | at most 1.81 GHz | 1.75239 | 0.05761 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | fast_cold, sample 7 | at most 1.81 GHz | 1.7528 | 0.0572 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | fast_cold, sample 8 | at most 1.81 GHz | 1.75262 | 0.05738 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | typical, sample 1 | at least 1.95 GHz | 2.13269 | 0.18269 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | typical, sample 2 | at least 1.95 GHz | 2.13326 | 0.18326 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | typical, sample 3 | at least 1.95 GHz | 2.13212 | 0.18212 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | typical, sample 4 | at least 1.95 GHz | 2.13186 | 0.18186 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | typical, sample 5 | at least 1.95 GHz | 2.13299 | 0.18299 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | typical, sample 6 | at least 1.95 GHz | 2.13228 | 0.18228 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | typical, sample 7 | at least 1.95 GHz | 2.13347 | 0.18347 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | typical, sample 8 | at least 1.95 GHz | 2.13261 | 0.18261 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_cold, sample 1 | at least 1.95 GHz | 2.06222 | 0.11222 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_cold, sample 2 | at least 1.95 GHz | 2.06261 | 0.11261 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_cold, sample 3 | at least 1.95 GHz | 2.06162 | 0.11162 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_cold, sample 4 | at least 1.95 GHz | 2.06101 | 0.11101 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_cold, sample 5 | at least 1.95 GHz | 2.06251 | 0.11251 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_cold, sample 6 | at least 1.95 GHz | 2.06174 | 0.11174 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_cold, sample 7 | at least 1.95 GHz | 2.06289 | 0.11289 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_cold, sample 8 | at least 1.95 GHz | 2.06186 | 0.11186 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_hot, sample 1 | at least 1.95 GHz | 2.05861 | 0.10861 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_hot, sample 2 | at least 1.95 GHz | 2.05897 | 0.10897 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_hot, sample 3 | at least 1.95 GHz | 2.05809 | 0.10809 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_hot, sample 4 | at least 1.95 GHz | 2.05778 | 0.10778 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_hot, sample 5 | at least 1.95 GHz | 2.05874 | 0.10874 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_hot, sample 6 | at least 1.95 GHz | 2.05827 | 0.10827 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_hot, sample 7 | at least 1.95 GHz | 2.0592 | 0.1092 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_hot, sample 8 | at least 1.95 GHz | 2.05836 | 0.10836 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | fast_cold, sample 1 | at least 1.95 GHz | 2.21485 | 0.26485 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | fast_cold, sample 2 | at least 1.95 GHz | 2.21556 | 0.26556 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | fast_cold, sample 3 | at least 1.95 GHz | 2.21422 | 0.26422 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | fast_cold, sample 4 | at least 1.95 GHz | 2.21401 | 0.26401 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | fast_cold, sample 5 | at least 1.95 GHz | 2.21522 | 0.26522 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | fast_cold, sample 6 | at least 1.95 GHz | 2.21435 | 0.26435 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | fast_cold, sample 7 | at least 1.95 GHz | 2.21574 | 0.26574 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | fast_cold, sample 8 | at least 1.95 GHz | 2.21486 | 0.26486 | met | tuning, extracted antil_core, other blocks schematic |
| idle | typical | at most -30 dBm | -53.8205 | 23.8205 | met | tuning, extracted antil_core, other blocks schematic |
| idle | slow_cold | at most -30 dBm | -57.685 | 27.685 | met | tuning, extracted antil_core, other blocks schematic |
| idle | slow_hot | at most -30 dBm | -55.4458 | 25.4458 | met | tuning, extracted antil_core, other blocks schematic |
| idle | fast_cold | at most -30 dBm | -52.5654 | 22.5654 | met | tuning, extracted antil_core, other blocks schematic |
| centre_error | slow_cold, sample 1 | at most 12 MHz | 5.936 | 6.064 | met | trim, extracted antil_core, other blocks schematic |
| centre_error | slow_cold, sample 2 | at most 12 MHz | 6.018 | 5.982 | met | trim, extracted antil_core, other blocks schematic |
| centre_error | slow_cold, sample 3 | at most 12 MHz | 6.222 | 5.778 | met | trim, extracted antil_core, other blocks schematic |
| centre_error | slow_cold, sample 4 | at most 12 MHz | 6.36 | 5.64 | met | trim, extracted antil_core, other blocks schematic |
| centre_error | slow_cold, sample 5 | at most 12 MHz | 6.405 | 5.595 | met | trim, extracted antil_core, other blocks schematic |
| centre_error | slow_cold, sample 6 | at most 12 MHz | 6.366 | 5.634 | met | trim, extracted antil_core, other blocks schematic |
| centre_error | slow_cold, sample 7 | at most 12 MHz | 6.216 | 5.784 | met | trim, extracted antil_core, other blocks schematic |
| centre_error | slow_cold, sample 8 | at most 12 MHz | 6.262 | 5.738 | met | trim, extracted antil_core, other blocks schematic |
| startup | slow_cold | at most 200 ns | 14.83 | 185.17 | met | startup, extracted antil_core, other blocks schematic |
| function_typical | typical, fc 1.88 GHz, pin -6 dBm | at least 1 | 1 | 0 | met | system, extracted antil_core, other blocks schematic |
| function | typical, fc 1.88 GHz, pin -6 dBm | at least 1 | 1 | 0 | met | system, extracted antil_core, other blocks schematic |
| function | slow_cold, fc 1.88 GHz, pin -6 dBm | at least 1 | 1 | 0 | met | system, extracted antil_core, other blocks schematic |
| function | slow_hot, fc 1.88 GHz, pin -6 dBm | at least 1 | 1 | 0 | met | system, extracted antil_core, other blocks schematic |
| function | fast_cold, fc 1.88 GHz, pin -6 dBm | at least 1 | 1 | 0 | met | system, extracted antil_core, other blocks schematic |
| model_agreement | typical | at most 1 dB | 0.003976 | 0.996024 | met | model, model against transistors |
| model_agreement | slow_cold | at most 1 dB | 0.01094 | 0.98906 | met | model, model against transistors |
| model_agreement | slow_hot | at most 1 dB | 0.01978 | 0.98022 | met | model, model against transistors |
| model_agreement | fast_cold | at most 1 dB | 0.009882 | 0.990118 | met | model, model against transistors |
| logic_bench | typical, no transistor corner | at most 0 | 0 | 0 | met | logic, RTL in Icarus |
| logic_reset | typical, no transistor corner | at most 0 | 0 | 0 | met | logic, RTL in Icarus |
| logic_setup_slack | typical, no transistor corner | at least 0 ns | 3.15242 | 3.15242 | met | flow, routed logic, OpenROAD flow |
| logic_hold_slack | typical, no transistor corner | at least 0 ns | 0.103095 | 0.103095 | met | flow, routed logic, OpenROAD flow |
| logic_violations | typical, no transistor corner | at most 0 | 0 | 0 | met | flow, routed logic, OpenROAD flow |
| startup_amplitude | slow_cold | at least 0.3 V | 0.7165 | 0.4165 | met | startup, extracted antil_core, other blocks schematic |
| lv_stress_tuning | fast_cold | at most 1.5 V | 1.3847 | 0.1153 | met | tuning, extracted antil_core, other blocks schematic |
| lv_stress_lock | fast_cold, fc 1.88 GHz, pin -6 dBm | at most 1.5 V | 1.409 | 0.091 | met | lock, extracted antil_core, other blocks schematic |
| failed_channels | slow_cold, sample 1 | at most 0 | 0 | 0 | met | trim, extracted antil_core, other blocks schematic |
| failed_channels | slow_cold, sample 2 | at most 0 | 0 | 0 | met | trim, extracted antil_core, other blocks schematic |
| failed_channels | slow_cold, sample 3 | at most 0 | 0 | 0 | met | trim, extracted antil_core, other blocks schematic |
| failed_channels | slow_cold, sample 4 | at most 0 | 0 | 0 | met | trim, extracted antil_core, other blocks schematic |
| failed_channels | slow_cold, sample 5 | at most 0 | 0 | 0 | met | trim, extracted antil_core, other blocks schematic |
| failed_channels | slow_cold, sample 6 | at most 0 | 0 | 0 | met | trim, extracted antil_core, other blocks schematic |
| failed_channels | slow_cold, sample 7 | at most 0 | 0 | 0 | met | trim, extracted antil_core, other blocks schematic |
| failed_channels | slow_cold, sample 8 | at most 0 | 0 | 0 | met | trim, extracted antil_core, other blocks schematic |
| rest_current | fast_cold, vdr 0.9 V | at most 1 mA | 355.5 | -354.5 | unmet, pending | rest, extracted antil_core, other blocks schematic |
| rest_current | slow_hot, vdr 0.9 V | at most 1 mA | 97.26 | -96.26 | unmet, pending | rest, extracted antil_core, other blocks schematic |
| core_f_high | typical | at least 1.95 GHz | 2.1326 | 0.1826 | met | core_tank, extracted antil_core |
| core_f_high | slow_hot | at least 1.95 GHz | 2.05845 | 0.10845 | met | core_tank, extracted antil_core |
| core_f_high | fast_cold | at least 1.95 GHz | 2.21486 | 0.26486 | met | core_tank, extracted antil_core |
<!-- rows: end -->

The lock range is the sum of the edges that one locked run a side proves, each less the detector's bound (about
1.6 MHz over the 36 ns that each run observes). The runs are placed 36 MHz from the free-running frequency (20.7 MHz
at -12 dBm) and step 3 MHz inwards only when they slip, so the figure is a lower bound set by that placement, the
same at every corner. Every corner locked at the first placement on both sides at both input powers.

The lv stress figure is the largest voltage between any two terminals of a driver-core device, bulk included, over
the whole run. Both pairs sit in isolated p-wells, so the drain-to-bulk voltage of the cross-coupled pair does not
set it.

After the tank starts at slow_cold the first lv stage of the pre-driver swings 89% of VDD and the self-biased hv
stage 96% of VPD (startup bench). At slow_hot and 1.91 GHz the switch gates swing from 0 to about 1.85 V at the
end of the pa run, short of VPD (plot below).

With PA_EN low the switch gates are held at VSS. With PA_EN high and the tank stopped, the self-biased hv stage
rests at its trip point, the switch gates rise towards VPD, and the drains draw 97 mA (slow_hot) to 355 mA
(fast_cold) through the chokes at 0.9 V drain. The calibration logic never asks for that state, but a fault that
stops the oscillator while transmitting would. Output paths that rest safely were tried and stopped transmitting
at slow_hot (doc/pa_sweep.md and doc/failures.md). No noise figure of the driver is given.

## Plots

Each plot is drawn by the script beside it in doc/plots from the sign-off output of the whole CI run on commit
a38730d. The layouts are drawn by plot_layout.py from the GDS that `make layout` builds and by plot_flow.py from the
final GDS of that run's flow.

![Free-running frequency against bank code at the four corners](plots/tuning_corners.png)

The tuning tables of the model bench (plot_tuning_corners.py), summed from code 0 and each bit alone, with the codes
simulated on the transistors marked. slow_cold and slow_hot lie on top of each other.

![Output power and PAE against drain supply](plots/power_vdr.png)

Output power and PAE of the locked IP against VDR (plot_power_vdr.py). The markers are the model bench's locked
run on the transistors at 0.8, 0.85 and 0.9 V, and the lines are the fitted model. At 0.8 V the pa bench at the
band edges gives the figures of the table above.

![Lock range against available input power](plots/lock_power.png)

Lock range against available input power at 1.88 GHz (plot_lock_power.py). The right panel shows where each run
was placed and the edges it proves.

![Drain and gate waveforms](plots/pa_waveforms.png)

The last 1.2 ns of two pa runs (plot_pa_waveforms.py): slow_hot at 1.91 GHz and 0.8 V, the lowest output power,
and fast_cold at 1.85 GHz and 0.9 V, the corner of the stress rows. The stress rows take the peak over the whole
run and both switches, turn-on included, so they exceed the peaks in this window.

## Bank and layout

The driver core is drawn in Magic by layout/antil_core.tcl from the kit's device generators, and every bench that
includes it simulates its extraction. The cross-coupled pair and the injection pair are ABBA common-centroid rows
with dummies, each in its own isolated p-well over a deep n-well tied to VDD. The pair's well is tapped at 0.49
VDD and the injection pair's at 0.4 VDD from decoupled taps of the bias string. The bank halves mirror each other
about the tank's axis, one column for each bit. Each bit node carries 23 to 29 fF of wiring, bias resistor and
junction capacitance whatever the bit's size, so the unit MIM grows from 5.1 um a side at bit 5 to 6.15 um at bit 0
to keep the extracted steps binary. The table gives the step of each bit alone from code 0 in the model bench's
runs of the whole CI run on commit a38730d (extracted core, nominal sample).

| Corner | Code 0 | Bit 0 | Bit 1 | Bit 2 | Bit 3 | Bit 4 | Bit 5 | Code 63 |
|---|---|---|---|---|---|---|---|---|
| typical | 2.1326 GHz | 10.2 MHz | 20.4 MHz | 40.2 MHz | 79.2 MHz | 150.4 MHz | 271.6 MHz | 1.6725 GHz |
| slow_cold | 2.0620 GHz | 10.3 MHz | 20.5 MHz | 40.3 MHz | 79.1 MHz | 150.1 MHz | 271.5 MHz | 1.6022 GHz |
| slow_hot | 2.0585 GHz | 10.2 MHz | 20.4 MHz | 40.0 MHz | 78.7 MHz | 149.4 MHz | 270.3 MHz | 1.6006 GHz |
| fast_cold | 2.2148 GHz | 10.0 MHz | 20.2 MHz | 40.2 MHz | 79.6 MHz | 151.4 MHz | 273.3 MHz | 1.7526 GHz |

Taken as capacitance (1/f^2), each bit's step is 1.98 to 2.03 times the bit below. The summed table meets every
simulated check code within 1.1 MHz. The core measures 1.74e5 um2 (antil_core configuration in the whole CI run
on commit a38730d, DRC clean, LVS matched).

![Driver core layout](plots/core_layout.png)

## Corner crossings

Each block's shortest bench was run once outside CI at the crossings of the specification's ranges (`make
crossings`, results in doc/crossings.md). Every block works at every crossing: the tank starts, tunes across the
band and stays within the lv stress row, the self-biased stages swing, and the driver locks with the output stage
transmitting. The misses are those of the listed rows. Output power is 10.76 dBm with slow MOS and fast passives,
as at slow_hot, and PAE misses 25% at every crossing. With fast MOS and slow passives the total DC power is
176.3 mW at 0.8 V drain and 2.75 V pre-driver. The dc_power row is stated at typical only, so this case is listed
here and is not a row.
