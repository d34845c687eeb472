# ANTIL datasheet

ANTIL is a differential Class-E power amplifier for 1.85 to 1.91 GHz on IHP SG13G2, driven by an injection-locked
LC oscillator that is locked by the transceiver's carrier. At power-up the calibration logic sets the oscillator's
6-bit capacitor bank so that its free-running frequency lies close to the carrier given in TARGET. The output is
single-ended into 50 ohm through an on-chip lumped hybrid balun. Output power follows the square of the drain
supply VDR, which the radio sets between 0.8 and 0.9 V.

The figures here are simulated in ngspice with the kit's corner models. The driver core is its extracted layout,
and the other blocks are schematics with junction areas and estimated wire loads. Coils are lumped models, an
inductance in series with its loss at 1.88 GHz (Q 12 in the tank, Q 15 for the gate coils, chokes and balun),
with no self-resonance. VDD, VPD and VDR reach the IP through a package model of 1 nH and 0.1 ohm a pin with 100 nF
beyond it. Figures marked as from the model come from the real-number model described below.

## Blocks

| Block | Source | Function |
|---|---|---|
| antil_core | spice/antil_core.sp, layout/antil_core.tcl | cross-coupled lv pair, injection pair, tail mirrors, 6-bit bank of cap_cmim units, drawn in Magic |
| coil | spice/coil.sp | lumped coil with its series loss |
| predriver | spice/predriver.sp | lv inverter chain, self-biased hv stage, hv NAND and a 60/168 um final inverter, one a side, parked at the rails while OSC_EN is low |
| pa_enable | spice/pa_enable.sp | activity detector on the two taps, fail-safe hv enable and run signals that read disabled without VDD, and the enable turned off by the run signal |
| gate_bias | spice/gate_bias.sp | 12 pF coupling from each final inverter to its switch gate, and the gate coils' mid node, biased by a diode that follows the hv threshold and pulled to VSS while disabled |
| pa_stage | spice/pa_stage.sp | 700 um sg13_hv switches with a 400 um cross-coupled assisting pair |
| output_network | spice/output_network.sp | 2 nH drain chokes, lattice hybrid balun (4.23 nH, 1.69 pF, 50 ohm across the drains) and DC block into 50 ohm |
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

## Integration

### Supplies and their order

VDD, VPD and VDR may rise and fall in any order and at any rate. Without VDD the output stage's enable and the
pre-driver's run signal read disabled, because their pull toward disabled is a weak pmos on VPD that only an nmos
stack gated by VDD itself can override. Without VPD the hv stages cannot drive the switch gates. Each pin expects
a 100 nF bypass on the board, and the benches feed every supply through 1 nH and 0.1 ohm beyond it. The IP
carries its own decoupling (150 pF on the drain node, 75 pF on VPD and on VDD, half of the latter two behind
4.4 ohm to damp the pin resonance), which holds the ripple at f0 under 5% of each rail (ripple rows below).

IBIAS takes 100 uA into a diode-connected lv nmos, which sets the pin at 0.59 V at typical and 0.66 V at slow_hot
(doc/pins.md, `make pins` on commit 7f47e41, schematic with the driver core extracted), so the bias source must deliver its current up to that voltage. The tails keep 90% of their
current down to 0.57 and 0.64 V.

The rest bench holds each state of the table below at fast_cold and slow_hot with 0.9 V on the drain supply,
every supply through the package and every logic pin through 1 kohm, and reads the currents as means over the
last 20 ns of each run. VDD's current leaves out IBIAS and the logic pins. The figures come from the whole CI run
on commit 607b1b3 (schematic, driver core extracted), and each state's row in the table of characteristics below
gives its limit.

| State | Entered by | VDD | VPD | VDR | Switch gates |
|---|---|---|---|---|---|
| off | every enable low | 24.8 uA, 16.4 uA | under 1 nA | under 1 nA | at VSS |
| calibration | OSC_EN and PS_EN high, PA_EN low | 6.87 mA, 4.95 mA | 5.45 mA, 2.57 mA | under 1 nA | at VSS |
| dead driver, IBIAS absent | OSC_EN, INJ_EN and PA_EN high with no bias current | 2.67 mA, 442 uA | 4.37 mA, 2.17 mA | 0.13 uA, under 1 nA | at VSS 21.9 and 0 ns after the start |
| dead driver, OSC_EN low | OSC_EN falling while transmitting, PA_EN high | 25.1 uA, 16.5 uA | 18 nA, 0.24 uA | 0.4 uA, 5.8 uA | at VSS 6.89 and 6.72 ns after OSC_EN falls |
| VDD absent, falling | VDD falling in 10 ns while transmitting | none | 1 uA, 4.9 uA | 0.13 uA, 2.9 uA | at VSS 2.67 and 10.3 ns after VDD passes 0.7 V |
| VDD absent, rising | VDD swept from 0 to 0.7 V with VPD, VDR and the enables up, then held at the sweep's worst point | 3.41 mA, 2.02 mA | 5.8 uA, 29.7 uA | under 1 nA | at VSS |
| VPD absent | VPD at 0 V, transmitting | 5.48 mA, 4.46 mA | none | under 10 nA, under 10 nA | at VSS |

Each cell gives fast_cold first and slow_hot second. The worst point of the VDD sweep lies at its end, 0.7 V, at
both corners. With IBIAS absent the bench's start-up kick rings the tank for a few nanoseconds, which enables the
output stage briefly at fast_cold before the detector releases it. In that state and with VPD absent the
pre-driver chains sit at their trip points, ring together on the supplies and draw the currents above, while the
enable holds the switch gates at VSS.

### Supply current and DC power while transmitting

The model bench measures the supply currents while locked at each corner at 0.8 and 0.9 V on the drain supply,
with the carrier at the code nearest 1.88 GHz and -6 dBm (whole CI run on commit 607b1b3, schematic with the
driver core extracted). VDD carries the core and the lv stages and VPD the hv pre-driver, each given as the mean
of its two runs, and the DC power is the sum of the three supplies.

| Corner | VDR | VDD | VPD | VDR current | DC power | Output power | PAE |
|---|---|---|---|---|---|---|---|
| typical | 0.8 V | 8.7 mW | 42.8 mW | 78.0 mA | 113.9 mW | 14.31 dBm | 23.5% |
| typical | 0.9 V | 8.7 mW | 42.8 mW | 85.6 mA | 128.5 mW | 15.33 dBm | 26.4% |
| slow_cold | 0.8 V | 7.0 mW | 27.9 mW | 77.6 mA | 96.9 mW | 14.32 dBm | 27.7% |
| slow_cold | 0.9 V | 7.0 mW | 27.9 mW | 85.5 mA | 111.8 mW | 15.28 dBm | 29.9% |
| slow_hot | 0.8 V | 6.9 mW | 24.3 mW | 67.6 mA | 85.3 mW | 12.82 dBm | 22.1% |
| slow_hot | 0.9 V | 6.9 mW | 24.3 mW | 73.7 mA | 97.6 mW | 13.74 dBm | 24.0% |
| fast_cold | 0.8 V | 10.7 mW | 65.2 mW | 89.0 mA | 147.1 mW | 14.61 dBm | 19.5% |
| fast_cold | 0.9 V | 10.7 mW | 65.2 mW | 93.9 mA | 160.4 mW | 15.72 dBm | 23.1% |

The dc_power row limits typical at 0.9 V. fast_cold with 0.9 V draws the most, 160 mW, 65 mW of it through the
hv pre-driver at 2.75 V.

### Pin loads

doc/pins.md gives the loads and drives at the pins at typical and slow_hot, generated by `make pins` on commit
7f47e41 (schematic with the driver core extracted), and the figures here come from it. RFIN is a
1 pF series capacitor into one gate of the injection pair, so it looks like about 85 fF in series with 75 ohm
(about 77 - j990 ohm at 1.88 GHz, return loss under 0.1 dB) and not like 50 ohm. The carrier source sees almost
no load, and its available power is what the rows assume. B5 loads the logic with 178 fF low and 256 fF high, and
OSC_EN with 72 and 111 fF. PSCLK drives a sg13g2_buf_1 and 50 fF of wire with 180 ps rising and 162 ps falling
edges at typical (299 and 272 ps at slow_hot) from about 660 ohm high and 460 ohm low. The pin-load deck found no
operating point at fast_cold, so that corner is not given.

### Calibration times and special cases

The longest calibration is a WARM start on the full window whose recount lands 9 or more counts from TARGET, so
the logic falls back to the full search: 2356 reference cycles (90.7 us) to DONE, counted as in the sequence table
of the calibration logic below. A full search takes 1834 cycles (70.5 us). These figures and the cases below come from the logic bench in the whole CI run
on commit 607b1b3, which runs the calibration logic around the real-number model in Icarus with each corner's
parameters.

| Case | What happens |
|---|---|
| RECAL rises while a search runs | The edge is lost. The search ends on its first TARGET, DONE stays high and the output runs off a new carrier unlocked. RECAL must rise after DONE; an edge up to 2 reference cycles before DONE still restarts the calibration. |
| TARGET outside the band (1.82 or 1.94 GHz) | The logic has no band check. Inside the tuning range such a carrier calibrates, locks and transmits like any channel. |
| SHORT_WIN high | A test and simulation mode. There is no recount, so the result is not checked: a short-window search lands up to about 67 MHz off the carrier, and a WARM start from a wrong stored code ends in DONE with FAIL low and the output unlocked. |


### Lock range

The lock rows give a proven lower bound where the runs are placed (36 MHz a side at -6 dBm). `make lock-edges`
brackets each edge within 1 MHz at every corner at -6 and -12 dBm, and doc/lock_edges.md records the edges with
the runs that made them (commit b600388, schematic with the driver core extracted). The edges lie 37 to 44 MHz a
side at -6 dBm, 76 to 81 MHz in all, and 43 to 50 MHz in all at -12 dBm. The lock plot below shows the brackets.

## Operating sequence

1. The supplies and IBIAS come up with RST_N low. Every output of the logic is low, so the oscillator, prescaler,
   injection and output stage are off and B is 0.
2. RST_N is released. The logic enables the oscillator and prescaler, waits 6 reference cycles for the tank to
   start (14.6 ns at slow_cold from the bias point with OSC_EN already high), and searches the bank code against
   TARGET with injection and the output stage off. The pre-driver keeps switching, so the tank sees the same load
   as while transmitting.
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
a stopped or never-started oscillator with PA_EN high leaves the switch gates at VSS (Integration, above).

Transmission may end in any way the logic allows, by a reset, by RECAL, or by OSC_EN falling alone with PA_EN
high. When OSC_EN falls, each pre-driver parks with its final inverter at VSS, and the fail-safe run signal turns
the hv enable off within a few nanoseconds, ahead of the detector. The shutdown bench drops the enables while
locked and transmitting at fast_cold with 0.9 V and 1.85 GHz: after a reset and after OSC_EN falling alone, the
drains peak at 2.34 V drain-source and 2.61 V drain-gate, the transmitting figures, and the switch gates reach VSS
1.3 ns after the edge in both cases (shutdown bench in the whole CI run on commit 607b1b3, schematic with the driver
core extracted).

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

The cycle counts run from the synchronised release, two reference cycles after RST_N rises, to DONE, and come
from the unit bench of the logic in Icarus (tests/antil_cal_tb.sv). The logic is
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
model/parameters come from a `signoff sim` run of the model bench at the four corners on the tree of commit c2ea600
and from doc/lock_edges.csv, and LOCK_EXPONENT lies between 0.72 (slow_cold) and 0.81 (slow_hot), so the lock
range shrinks more slowly than the carrier's amplitude. The model reads no file.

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

The model bench fitted these parameters in the whole CI run on commit 607b1b3, on the transistors with the driver
core extracted, from settled output. Output power is compared at 0.8, 0.85 and 0.9 V drain, and the model meets
the fitted points at 0.8 and 0.9 V by construction. The model's calibration
ends one code away from the transistor run's code at three corners, because the bench takes the code nearest the
carrier in the summed table and the logic rounds on the count, and the output power hardly depends on the code.

| Corner | LOCK_HZ | Transistors, 0.8 / 0.85 / 0.9 V | Model, 0.8 / 0.85 / 0.9 V | Largest difference |
|---|---|---|---|---|
| typical | 34.5 MHz | 14.31 / 14.84 / 15.33 dBm, code 30 | 14.31 / 14.84 / 15.33 dBm, code 29 | 0.005 dB |
| slow_cold | 31.2 MHz | 14.32 / 14.82 / 15.28 dBm, code 19 | 14.32 / 14.81 / 15.28 dBm, code 20 | 0.003 dB |
| slow_hot | 32.7 MHz | 12.82 / 13.30 / 13.74 dBm, code 20 | 12.82 / 13.29 / 13.74 dBm, code 20 | 0.007 dB |
| fast_cold | 35.0 MHz | 14.61 / 15.19 / 15.72 dBm, code 42 | 14.61 / 15.18 / 15.72 dBm, code 41 | 0.005 dB |

F_CODE0 is the code 0 column of the bank table below. The fitted LOCK_HZ lies within 3.2 MHz of the edges that
the lock bench proves at -6 dBm (34.3 to 34.4 MHz a side), and 2 to 9 MHz below the edges that doc/lock_edges.md
brackets (37 to 44 MHz a side). The copies in model/parameters lie within 1e-5 MHz of these fits.

## Gate drive

Each switch gate is resonated by a 5.5 nH coil (Q 15) to a mid node that both gates share. The coil carries the
gate's charging current at the carrier, so the final inverter supplies only the harmonics and the losses, through a
12 pF cap_cmim into the gate. The gate's DC level is the mid node's, set by a 3 um sg13_hv diode fed from VPD through
about 6 kohm of rppd (0.12 mA at slow_hot). At rest and whenever the hv enable is low, the mid node and with it both gates are pulled
to VSS, and the diode's feed is switched off. The mid node carries the gates' common mode at twice the carrier. It is
decoupled by only 1 pF, small against the 24 pF of the couplings, so the step of the couplings when the stage is
enabled lands it near its bias, and the output settles within 160 ns at slow_hot. The two gate coils are lumped models outside the drawn blocks, like the chokes and the balun. As
square spirals of four turns, 8 um wide at 2 um spacing, they would be about 225 um across each by the modified
Wheeler expression (Mohan and others, Simple Accurate Expressions for Planar Spiral Inductances, section II), so
about 0.1 mm2 for the pair before keep-out. The balun's arms grow from 3.2 to 4.23 nH at the same time.

The pa bench prints the switch gate's waveform and where the drain power goes over the last 10 ns of its locked
run. The figures below come from the whole CI run on commit 607b1b3 (driver core extracted, other blocks
schematic) at 0.8 V drain and -6 dBm, at the band edge named. Conduction is the part of the cycle spent above
0.7 V, and the closing voltage is the drain's mean at the gate's rising crossings of 0.7 V.

| Corner, carrier | Gate trough | Gate peak | Conduction | Drain at closing |
|---|---|---|---|---|
| slow_hot, 1.91 GHz | 0.35 V | 1.81 V | 272 degrees | 1.60 V |
| typical, 1.91 GHz | 0.07 V | 2.09 V | 233 degrees | 1.70 V |
| fast_cold, 1.85 GHz | -0.12 V | 2.34 V | 213 degrees | 1.62 V |
| fast_cold, 1.85 GHz, 0.9 V drain | -0.11 V | 2.34 V | 213 degrees | 1.79 V |

The switches close with their drains 1.6 to 1.8 V above VSS, so the stage does not switch at zero voltage, and the
drains peak at 2.54 V at fast_cold with 0.9 V, under the stress rows. The on-time at fast_cold is 59% of the cycle.

| Power, mW | slow_hot, 1.91 GHz | typical, 1.91 GHz | fast_cold, 1.85 GHz |
|---|---|---|---|
| VDD | 6.9 | 8.8 | 10.6 |
| VPD | 24.4 | 43.0 | 64.6 |
| VDR | 53.9 | 62.6 | 70.7 |
| driven switches, both channels | 19.5 | 15.0 | 12.1 |
| assisting pair, both channels | 5.6 | 5.6 | 11.1 |
| drain chokes | 3.9 | 5.5 | 7.2 |
| balun coils | 2.5 | 3.4 | 3.7 |
| load, every frequency | 19.3 | 27.7 | 30.1 |
| sum of the five above, share of VDR | 50.7, 94% | 57.2, 91% | 64.2, 91% |
| gate coils, fed from VPD | 0.5 | 1.2 | 2.0 |
| output power at f0 | 18.8 (12.75 dBm) | 26.9 (14.29 dBm) | 29.0 (14.62 dBm) |
| drain efficiency, PAE | 35.0%, 21.8% | 42.9%, 23.2% | 41.0%, 19.7% |

The switch channels take most of the drain power at slow_hot, where the gate peaks lowest, and the hv pre-driver
takes most of the overhead at fast_cold, where VPD is 2.75 V. The share of VDR left out of the sum goes to the
devices' junction and overlap currents, the assisting bias and the package, which the bench does not read one
by one.

## Characteristics

Every figure below comes from one whole `.ci/run` on commit 607b1b3 in a fresh clone, at 0.8 V drain and -6 dBm
unless stated. The driver core is its extracted layout and the other blocks are schematics. The logic rows come
from Icarus and from the routed logic, and model_agreement from the model against the transistors. Rows of the
specification that are missed are marked, and each stands in signoff/pending.

<!-- rows: begin -->
The table below is generated by doc/rows.py from the sign-off output of the whole CI run of .ci/run on commit 607b1b3 in a fresh clone (antil, antil_core), whose verdicts were antil OPEN, antil_core PASS.

| Row | Corner and point | Limit | Figure | Margin | Status | Run |
|---|---|---|---|---|---|---|
| pout | typical, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at least 13 dBm | 14.33 | 1.33 | met | pa, extracted antil_core, other blocks schematic |
| pout | typical, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at least 13 dBm | 14.29 | 1.29 | met | pa, extracted antil_core, other blocks schematic |
| pout | slow_cold, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at least 13 dBm | 14.35 | 1.35 | met | pa, extracted antil_core, other blocks schematic |
| pout | slow_cold, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at least 13 dBm | 14.29 | 1.29 | met | pa, extracted antil_core, other blocks schematic |
| pout | slow_hot, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at least 13 dBm | 12.88 | -0.12 | unmet, pending | pa, extracted antil_core, other blocks schematic |
| pout | slow_hot, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at least 13 dBm | 12.75 | -0.25 | unmet, pending | pa, extracted antil_core, other blocks schematic |
| pout | fast_cold, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at least 13 dBm | 14.62 | 1.62 | met | pa, extracted antil_core, other blocks schematic |
| pout | fast_cold, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at least 13 dBm | 14.6 | 1.6 | met | pa, extracted antil_core, other blocks schematic |
| pae | typical, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at least 25% | 23.69 | -1.31 | unmet, pending | pa, extracted antil_core, other blocks schematic |
| pae | typical, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at least 25% | 23.24 | -1.76 | unmet, pending | pa, extracted antil_core, other blocks schematic |
| pae | slow_cold, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at least 25% | 27.88 | 2.88 | met | pa, extracted antil_core, other blocks schematic |
| pae | slow_cold, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at least 25% | 27.42 | 2.42 | met | pa, extracted antil_core, other blocks schematic |
| pae | slow_hot, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at least 25% | 22.42 | -2.58 | unmet, pending | pa, extracted antil_core, other blocks schematic |
| pae | slow_hot, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at least 25% | 21.81 | -3.19 | unmet, pending | pa, extracted antil_core, other blocks schematic |
| pae | fast_cold, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at least 25% | 19.68 | -5.32 | unmet, pending | pa, extracted antil_core, other blocks schematic |
| pae | fast_cold, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at least 25% | 19.27 | -5.73 | unmet, pending | pa, extracted antil_core, other blocks schematic |
| pae_stretch | typical, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at least 32% | 23.69 | -8.31 | stretch, unmet | pa, extracted antil_core, other blocks schematic |
| pae_stretch | typical, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at least 32% | 23.24 | -8.76 | stretch, unmet | pa, extracted antil_core, other blocks schematic |
| pae_stretch | slow_cold, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at least 32% | 27.88 | -4.12 | stretch, unmet | pa, extracted antil_core, other blocks schematic |
| pae_stretch | slow_cold, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at least 32% | 27.42 | -4.58 | stretch, unmet | pa, extracted antil_core, other blocks schematic |
| pae_stretch | slow_hot, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at least 32% | 22.42 | -9.58 | stretch, unmet | pa, extracted antil_core, other blocks schematic |
| pae_stretch | slow_hot, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at least 32% | 21.81 | -10.19 | stretch, unmet | pa, extracted antil_core, other blocks schematic |
| pae_stretch | fast_cold, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at least 32% | 19.68 | -12.32 | stretch, unmet | pa, extracted antil_core, other blocks schematic |
| pae_stretch | fast_cold, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at least 32% | 19.27 | -12.73 | stretch, unmet | pa, extracted antil_core, other blocks schematic |
| stress_vds | fast_cold, fc 1.85 GHz, pin -6 dBm, vdr 0.9 V | at most 3.3 V | 2.541 | 0.759 | met | pa, extracted antil_core, other blocks schematic |
| stress_vds | fast_cold, fc 1.91 GHz, pin -6 dBm, vdr 0.9 V | at most 3.3 V | 2.495 | 0.805 | met | pa, extracted antil_core, other blocks schematic |
| stress_vdg | fast_cold, fc 1.85 GHz, pin -6 dBm, vdr 0.9 V | at most 3.3 V | 3.05 | 0.25 | met | pa, extracted antil_core, other blocks schematic |
| stress_vdg | fast_cold, fc 1.91 GHz, pin -6 dBm, vdr 0.9 V | at most 3.3 V | 3.014 | 0.286 | met | pa, extracted antil_core, other blocks schematic |
| dc_power | typical, fc 1.85 GHz, pin -6 dBm, vdr 0.9 V | at most 150 mW | 127.8 | 22.2 | met | pa, extracted antil_core, other blocks schematic |
| dc_power | typical, fc 1.91 GHz, pin -6 dBm, vdr 0.9 V | at most 150 mW | 128.8 | 21.2 | met | pa, extracted antil_core, other blocks schematic |
| lock_range | typical, fc 1.88 GHz, pin -6 dBm | at least 60 MHz | 68.72 | 8.72 | met | lock, extracted antil_core, other blocks schematic |
| lock_range | slow_cold, fc 1.88 GHz, pin -6 dBm | at least 60 MHz | 68.73 | 8.73 | met | lock, extracted antil_core, other blocks schematic |
| lock_range | slow_hot, fc 1.88 GHz, pin -6 dBm | at least 60 MHz | 68.73 | 8.73 | met | lock, extracted antil_core, other blocks schematic |
| lock_range | fast_cold, fc 1.88 GHz, pin -6 dBm | at least 60 MHz | 68.73 | 8.73 | met | lock, extracted antil_core, other blocks schematic |
| lock_range_stretch | typical, fc 1.88 GHz, pin -12 dBm | at least 30 MHz | 38.16 | 8.16 | stretch, met | lock, extracted antil_core, other blocks schematic |
| lock_range_stretch | slow_cold, fc 1.88 GHz, pin -12 dBm | at least 30 MHz | 38.16 | 8.16 | stretch, met | lock, extracted antil_core, other blocks schematic |
| lock_range_stretch | slow_hot, fc 1.88 GHz, pin -12 dBm | at least 30 MHz | 38.17 | 8.17 | stretch, met | lock, extracted antil_core, other blocks schematic |
| lock_range_stretch | fast_cold, fc 1.88 GHz, pin -12 dBm | at least 30 MHz | 38.16 | 8.16 | stretch, met | lock, extracted antil_core, other blocks schematic |
| tuning_low | typical, sample 1 | at most 1.81 GHz | 1.67293 | 0.13707 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | typical, sample 2 | at most 1.81 GHz | 1.67287 | 0.13713 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | typical, sample 3 | at most 1.81 GHz | 1.6724 | 0.1376 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | typical, sample 4 | at most 1.81 GHz | 1.67275 | 0.13725 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | typical, sample 5 | at most 1.81 GHz | 1.67294 | 0.13706 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | typical, sample 6 | at most 1.81 GHz | 1.67282 | 0.13718 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | typical, sample 7 | at most 1.81 GHz | 1.67274 | 0.13726 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | typical, sample 8 | at most 1.81 GHz | 1.67287 | 0.13713 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_cold, sample 1 | at most 1.81 GHz | 1.60227 | 0.20773 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_cold, sample 2 | at most 1.81 GHz | 1.60213 | 0.20787 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_cold, sample 3 | at most 1.81 GHz | 1.60172 | 0.20828 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_cold, sample 4 | at most 1.81 GHz | 1.60222 | 0.20778 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_cold, sample 5 | at most 1.81 GHz | 1.60216 | 0.20784 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_cold, sample 6 | at most 1.81 GHz | 1.60223 | 0.20777 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_cold, sample 7 | at most 1.81 GHz | 1.60187 | 0.20813 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_cold, sample 8 | at most 1.81 GHz | 1.60218 | 0.20782 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_hot, sample 1 | at most 1.81 GHz | 1.60076 | 0.20924 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_hot, sample 2 | at most 1.81 GHz | 1.60062 | 0.20938 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_hot, sample 3 | at most 1.81 GHz | 1.60018 | 0.20982 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_hot, sample 4 | at most 1.81 GHz | 1.60071 | 0.20929 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_hot, sample 5 | at most 1.81 GHz | 1.60063 | 0.20937 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_hot, sample 6 | at most 1.81 GHz | 1.6007 | 0.2093 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_hot, sample 7 | at most 1.81 GHz | 1.60035 | 0.20965 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | slow_hot, sample 8 | at most 1.81 GHz | 1.60065 | 0.20935 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | fast_cold, sample 1 | at most 1.81 GHz | 1.75244 | 0.05756 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | fast_cold, sample 2 | at most 1.81 GHz | 1.75265 | 0.05735 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | fast_cold, sample 3 | at most 1.81 GHz | 1.752 | 0.058 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | fast_cold, sample 4 | at most 1.81 GHz | 1.7521 | 0.0579 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | fast_cold, sample 5 | at most 1.81 GHz | 1.75267 | 0.05733 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | fast_cold, sample 6 | at most 1.81 GHz | 1.75225 | 0.05775 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | fast_cold, sample 7 | at most 1.81 GHz | 1.75266 | 0.05734 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_low | fast_cold, sample 8 | at most 1.81 GHz | 1.75249 | 0.05751 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | typical, sample 1 | at least 1.95 GHz | 2.13317 | 0.18317 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | typical, sample 2 | at least 1.95 GHz | 2.13376 | 0.18376 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | typical, sample 3 | at least 1.95 GHz | 2.13248 | 0.18248 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | typical, sample 4 | at least 1.95 GHz | 2.13232 | 0.18232 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | typical, sample 5 | at least 1.95 GHz | 2.13341 | 0.18341 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | typical, sample 6 | at least 1.95 GHz | 2.13276 | 0.18276 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | typical, sample 7 | at least 1.95 GHz | 2.13396 | 0.18396 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | typical, sample 8 | at least 1.95 GHz | 2.13303 | 0.18303 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_cold, sample 1 | at least 1.95 GHz | 2.06203 | 0.11203 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_cold, sample 2 | at least 1.95 GHz | 2.06246 | 0.11246 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_cold, sample 3 | at least 1.95 GHz | 2.06133 | 0.11133 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_cold, sample 4 | at least 1.95 GHz | 2.06085 | 0.11085 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_cold, sample 5 | at least 1.95 GHz | 2.06225 | 0.11225 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_cold, sample 6 | at least 1.95 GHz | 2.06157 | 0.11157 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_cold, sample 7 | at least 1.95 GHz | 2.06269 | 0.11269 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_cold, sample 8 | at least 1.95 GHz | 2.06162 | 0.11162 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_hot, sample 1 | at least 1.95 GHz | 2.05849 | 0.10849 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_hot, sample 2 | at least 1.95 GHz | 2.05889 | 0.10889 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_hot, sample 3 | at least 1.95 GHz | 2.05785 | 0.10785 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_hot, sample 4 | at least 1.95 GHz | 2.05767 | 0.10767 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_hot, sample 5 | at least 1.95 GHz | 2.05855 | 0.10855 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_hot, sample 6 | at least 1.95 GHz | 2.05816 | 0.10816 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_hot, sample 7 | at least 1.95 GHz | 2.05906 | 0.10906 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | slow_hot, sample 8 | at least 1.95 GHz | 2.05818 | 0.10818 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | fast_cold, sample 1 | at least 1.95 GHz | 2.21522 | 0.26522 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | fast_cold, sample 2 | at least 1.95 GHz | 2.2159 | 0.2659 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | fast_cold, sample 3 | at least 1.95 GHz | 2.21449 | 0.26449 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | fast_cold, sample 4 | at least 1.95 GHz | 2.21436 | 0.26436 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | fast_cold, sample 5 | at least 1.95 GHz | 2.21556 | 0.26556 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | fast_cold, sample 6 | at least 1.95 GHz | 2.21474 | 0.26474 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | fast_cold, sample 7 | at least 1.95 GHz | 2.21614 | 0.26614 | met | tuning, extracted antil_core, other blocks schematic |
| tuning_high | fast_cold, sample 8 | at least 1.95 GHz | 2.21521 | 0.26521 | met | tuning, extracted antil_core, other blocks schematic |
| idle | typical | at most -30 dBm | -50.5234 | 20.5234 | met | tuning, extracted antil_core, other blocks schematic |
| idle | slow_cold | at most -30 dBm | -53.9007 | 23.9007 | met | tuning, extracted antil_core, other blocks schematic |
| idle | slow_hot | at most -30 dBm | -51.7863 | 21.7863 | met | tuning, extracted antil_core, other blocks schematic |
| idle | fast_cold | at most -30 dBm | -49.6652 | 19.6652 | met | tuning, extracted antil_core, other blocks schematic |
| centre_error | slow_cold, sample 1 | at most 12 MHz | 6.145 | 5.855 | met | trim, extracted antil_core, other blocks schematic |
| centre_error | slow_cold, sample 2 | at most 12 MHz | 6.131 | 5.869 | met | trim, extracted antil_core, other blocks schematic |
| centre_error | slow_cold, sample 3 | at most 12 MHz | 5.922 | 6.078 | met | trim, extracted antil_core, other blocks schematic |
| centre_error | slow_cold, sample 4 | at most 12 MHz | 6.578 | 5.422 | met | trim, extracted antil_core, other blocks schematic |
| centre_error | slow_cold, sample 5 | at most 12 MHz | 6.238 | 5.762 | met | trim, extracted antil_core, other blocks schematic |
| centre_error | slow_cold, sample 6 | at most 12 MHz | 5.646 | 6.354 | met | trim, extracted antil_core, other blocks schematic |
| centre_error | slow_cold, sample 7 | at most 12 MHz | 6.04 | 5.96 | met | trim, extracted antil_core, other blocks schematic |
| centre_error | slow_cold, sample 8 | at most 12 MHz | 6.135 | 5.865 | met | trim, extracted antil_core, other blocks schematic |
| startup | slow_cold | at most 200 ns | 14.56 | 185.44 | met | startup, extracted antil_core, other blocks schematic |
| function_typical | typical, fc 1.88 GHz, pin -6 dBm | at least 1 | 1 | 0 | met | system, extracted antil_core, other blocks schematic |
| function | typical, fc 1.88 GHz, pin -6 dBm | at least 1 | 1 | 0 | met | system, extracted antil_core, other blocks schematic |
| function | slow_cold, fc 1.88 GHz, pin -6 dBm | at least 1 | 1 | 0 | met | system, extracted antil_core, other blocks schematic |
| function | slow_hot, fc 1.88 GHz, pin -6 dBm | at least 1 | 1 | 0 | met | system, extracted antil_core, other blocks schematic |
| function | fast_cold, fc 1.88 GHz, pin -6 dBm | at least 1 | 1 | 0 | met | system, extracted antil_core, other blocks schematic |
| model_agreement | typical | at most 1 dB | 0.004929 | 0.995071 | met | model, model against transistors |
| model_agreement | slow_cold | at most 1 dB | 0.003375 | 0.996625 | met | model, model against transistors |
| model_agreement | slow_hot | at most 1 dB | 0.006541 | 0.993459 | met | model, model against transistors |
| model_agreement | fast_cold | at most 1 dB | 0.004778 | 0.995222 | met | model, model against transistors |
| logic_bench | typical, no transistor corner | at most 0 | 0 | 0 | met | logic, RTL in Icarus |
| logic_reset | typical, no transistor corner | at most 0 | 0 | 0 | met | logic, RTL in Icarus |
| logic_setup_slack | typical, no transistor corner | at least 0 ns | 3.15242 | 3.15242 | met | flow, routed logic, OpenROAD flow |
| logic_hold_slack | typical, no transistor corner | at least 0 ns | 0.103095 | 0.103095 | met | flow, routed logic, OpenROAD flow |
| logic_violations | typical, no transistor corner | at most 0 | 0 | 0 | met | flow, routed logic, OpenROAD flow |
| startup_amplitude | slow_cold | at least 0.3 V | 0.7335 | 0.4335 | met | startup, extracted antil_core, other blocks schematic |
| ripple | typical, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at most 5% | 1.559 | 3.441 | met | pa, extracted antil_core, other blocks schematic |
| ripple | typical, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at most 5% | 1.42 | 3.58 | met | pa, extracted antil_core, other blocks schematic |
| ripple | slow_cold, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at most 5% | 1.302 | 3.698 | met | pa, extracted antil_core, other blocks schematic |
| ripple | slow_cold, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at most 5% | 1.196 | 3.804 | met | pa, extracted antil_core, other blocks schematic |
| ripple | slow_hot, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at most 5% | 0.9964 | 4.0036 | met | pa, extracted antil_core, other blocks schematic |
| ripple | slow_hot, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at most 5% | 0.8843 | 4.1157 | met | pa, extracted antil_core, other blocks schematic |
| ripple | fast_cold, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at most 5% | 1.974 | 3.026 | met | pa, extracted antil_core, other blocks schematic |
| ripple | fast_cold, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at most 5% | 1.808 | 3.192 | met | pa, extracted antil_core, other blocks schematic |
| ripple_full_drain | fast_cold, fc 1.85 GHz, pin -6 dBm, vdr 0.9 V | at most 5% | 1.983 | 3.017 | met | pa, extracted antil_core, other blocks schematic |
| ripple_full_drain | fast_cold, fc 1.91 GHz, pin -6 dBm, vdr 0.9 V | at most 5% | 1.815 | 3.185 | met | pa, extracted antil_core, other blocks schematic |
| detector_margin | typical, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at least 0.2 V | 0.5312 | 0.3312 | met | pa, extracted antil_core, other blocks schematic |
| detector_margin | typical, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at least 0.2 V | 0.528 | 0.328 | met | pa, extracted antil_core, other blocks schematic |
| detector_margin | slow_cold, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at least 0.2 V | 0.4904 | 0.2904 | met | pa, extracted antil_core, other blocks schematic |
| detector_margin | slow_cold, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at least 0.2 V | 0.4889 | 0.2889 | met | pa, extracted antil_core, other blocks schematic |
| detector_margin | slow_hot, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at least 0.2 V | 0.4737 | 0.2737 | met | pa, extracted antil_core, other blocks schematic |
| detector_margin | slow_hot, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at least 0.2 V | 0.4714 | 0.2714 | met | pa, extracted antil_core, other blocks schematic |
| detector_margin | fast_cold, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at least 0.2 V | 0.5599 | 0.3599 | met | pa, extracted antil_core, other blocks schematic |
| detector_margin | fast_cold, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at least 0.2 V | 0.5562 | 0.3562 | met | pa, extracted antil_core, other blocks schematic |
| gate_stress | fast_cold, fc 1.85 GHz, pin -6 dBm, vdr 0.9 V | at most 3.3 V | 2.711 | 0.589 | met | pa, extracted antil_core, other blocks schematic |
| gate_stress | fast_cold, fc 1.91 GHz, pin -6 dBm, vdr 0.9 V | at most 3.3 V | 2.684 | 0.616 | met | pa, extracted antil_core, other blocks schematic |
| pa_settled | typical, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at most 0.05 dB | 0.007416 | 0.042584 | met | pa, extracted antil_core, other blocks schematic |
| pa_settled | typical, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at most 0.05 dB | 0.006652 | 0.043348 | met | pa, extracted antil_core, other blocks schematic |
| pa_settled | slow_cold, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at most 0.05 dB | 0.0008038 | 0.0491962 | met | pa, extracted antil_core, other blocks schematic |
| pa_settled | slow_cold, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at most 0.05 dB | 0.0002549 | 0.0497451 | met | pa, extracted antil_core, other blocks schematic |
| pa_settled | slow_hot, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at most 0.05 dB | 0.006413 | 0.043587 | met | pa, extracted antil_core, other blocks schematic |
| pa_settled | slow_hot, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at most 0.05 dB | 0.002127 | 0.047873 | met | pa, extracted antil_core, other blocks schematic |
| pa_settled | fast_cold, fc 1.85 GHz, pin -6 dBm, vdr 0.8 V | at most 0.05 dB | 0.005839 | 0.044161 | met | pa, extracted antil_core, other blocks schematic |
| pa_settled | fast_cold, fc 1.91 GHz, pin -6 dBm, vdr 0.8 V | at most 0.05 dB | 0.005688 | 0.044312 | met | pa, extracted antil_core, other blocks schematic |
| pa_settled_full_drain | typical, fc 1.85 GHz, pin -6 dBm, vdr 0.9 V | at most 0.05 dB | 0.01209 | 0.03791 | met | pa, extracted antil_core, other blocks schematic |
| pa_settled_full_drain | typical, fc 1.91 GHz, pin -6 dBm, vdr 0.9 V | at most 0.05 dB | 0.01149 | 0.03851 | met | pa, extracted antil_core, other blocks schematic |
| pa_settled_full_drain | fast_cold, fc 1.85 GHz, pin -6 dBm, vdr 0.9 V | at most 0.05 dB | 0.002858 | 0.047142 | met | pa, extracted antil_core, other blocks schematic |
| pa_settled_full_drain | fast_cold, fc 1.91 GHz, pin -6 dBm, vdr 0.9 V | at most 0.05 dB | 0.00303 | 0.04697 | met | pa, extracted antil_core, other blocks schematic |
| shutdown_vds | fast_cold, fc 1.85 GHz, pin -6 dBm, vdr 0.9 V | at most 3.3 V | 2.34 | 0.96 | met | shutdown, extracted antil_core, other blocks schematic |
| shutdown_vdg | fast_cold, fc 1.85 GHz, pin -6 dBm, vdr 0.9 V | at most 3.3 V | 2.61 | 0.69 | met | shutdown, extracted antil_core, other blocks schematic |
| shutdown_settled | fast_cold, fc 1.85 GHz, pin -6 dBm, vdr 0.9 V | at most 0.05 dB | 0.002874 | 0.047126 | met | shutdown, extracted antil_core, other blocks schematic |
| lv_stress_tuning | fast_cold | at most 1.5 V | 1.49412 | 0.00588 | met | tuning, extracted antil_core, other blocks schematic |
| lv_stress_lock | fast_cold, fc 1.88 GHz, pin -6 dBm | at most 1.5 V | 1.401 | 0.099 | met | lock, extracted antil_core, other blocks schematic |
| failed_channels | slow_cold, sample 1 | at most 0 | 0 | 0 | met | trim, extracted antil_core, other blocks schematic |
| failed_channels | slow_cold, sample 2 | at most 0 | 0 | 0 | met | trim, extracted antil_core, other blocks schematic |
| failed_channels | slow_cold, sample 3 | at most 0 | 0 | 0 | met | trim, extracted antil_core, other blocks schematic |
| failed_channels | slow_cold, sample 4 | at most 0 | 0 | 0 | met | trim, extracted antil_core, other blocks schematic |
| failed_channels | slow_cold, sample 5 | at most 0 | 0 | 0 | met | trim, extracted antil_core, other blocks schematic |
| failed_channels | slow_cold, sample 6 | at most 0 | 0 | 0 | met | trim, extracted antil_core, other blocks schematic |
| failed_channels | slow_cold, sample 7 | at most 0 | 0 | 0 | met | trim, extracted antil_core, other blocks schematic |
| failed_channels | slow_cold, sample 8 | at most 0 | 0 | 0 | met | trim, extracted antil_core, other blocks schematic |
| centre_error_nominal | slow_cold | at most 12 MHz | 6.371 | 5.629 | met | trim, extracted antil_core, other blocks schematic |
| model_settled | typical | at most 0.05 dB | 0.007082 | 0.042918 | met | model, model against transistors |
| model_settled | slow_cold | at most 0.05 dB | 0.01722 | 0.03278 | met | model, model against transistors |
| model_settled | slow_hot | at most 0.05 dB | 0.03076 | 0.01924 | met | model, model against transistors |
| model_settled | fast_cold | at most 0.05 dB | 0.01427 | 0.03573 | met | model, model against transistors |
| rest_current | fast_cold, vdr 0.9 V | at most 1 mA | 0.0003991 | 0.999601 | met | rest, extracted antil_core, other blocks schematic |
| rest_current | slow_hot, vdr 0.9 V | at most 1 mA | 0.005848 | 0.994152 | met | rest, extracted antil_core, other blocks schematic |
| off_vdd | fast_cold, vdr 0.9 V | at most 200 uA | 24.78 | 175.22 | met | rest, extracted antil_core, other blocks schematic |
| off_vdd | slow_hot, vdr 0.9 V | at most 200 uA | 16.35 | 183.65 | met | rest, extracted antil_core, other blocks schematic |
| off_vpd | fast_cold, vdr 0.9 V | at most 20 uA | 0.0002071 | 19.9998 | met | rest, extracted antil_core, other blocks schematic |
| off_vpd | slow_hot, vdr 0.9 V | at most 20 uA | 0.0007215 | 19.9993 | met | rest, extracted antil_core, other blocks schematic |
| off_vdr | fast_cold, vdr 0.9 V | at most 20 uA | 1.052e-05 | 20 | met | rest, extracted antil_core, other blocks schematic |
| off_vdr | slow_hot, vdr 0.9 V | at most 20 uA | 0.0007189 | 19.9993 | met | rest, extracted antil_core, other blocks schematic |
| off_gate | fast_cold, vdr 0.9 V | at most 0.1 V | 4.391e-10 | 0.1 | met | rest, extracted antil_core, other blocks schematic |
| off_gate | slow_hot, vdr 0.9 V | at most 0.1 V | 2.834e-09 | 0.1 | met | rest, extracted antil_core, other blocks schematic |
| calibration_vdr | fast_cold, vdr 0.9 V | at most 20 uA | 0.0009755 | 19.999 | met | rest, extracted antil_core, other blocks schematic |
| calibration_vdr | slow_hot, vdr 0.9 V | at most 20 uA | -0.0007218 | 20.0007 | met | rest, extracted antil_core, other blocks schematic |
| dead_gate | fast_cold, vdr 0.9 V | at most 100 ns | 21.9 | 78.1 | met | rest, extracted antil_core, other blocks schematic |
| dead_gate | slow_hot, vdr 0.9 V | at most 100 ns | 6.724 | 93.276 | met | rest, extracted antil_core, other blocks schematic |
| dead_vdr | fast_cold, vdr 0.9 V | at most 1 mA | 0.0003991 | 0.999601 | met | rest, extracted antil_core, other blocks schematic |
| dead_vdr | slow_hot, vdr 0.9 V | at most 1 mA | 0.005848 | 0.994152 | met | rest, extracted antil_core, other blocks schematic |
| vdd_absent_gate | fast_cold, vdr 0.9 V | at most 100 ns | 2.671 | 97.329 | met | rest, extracted antil_core, other blocks schematic |
| vdd_absent_gate | slow_hot, vdr 0.9 V | at most 100 ns | 10.31 | 89.69 | met | rest, extracted antil_core, other blocks schematic |
| vdd_absent_gate_level | fast_cold, vdr 0.9 V | at most 0.1 V | 1.248e-05 | 0.0999875 | met | rest, extracted antil_core, other blocks schematic |
| vdd_absent_gate_level | slow_hot, vdr 0.9 V | at most 0.1 V | 4.978e-07 | 0.0999995 | met | rest, extracted antil_core, other blocks schematic |
| vdd_absent_vdr | fast_cold, vdr 0.9 V | at most 1 mA | 0.0001338 | 0.999866 | met | rest, extracted antil_core, other blocks schematic |
| vdd_absent_vdr | slow_hot, vdr 0.9 V | at most 1 mA | 0.002946 | 0.997054 | met | rest, extracted antil_core, other blocks schematic |
| vdd_absent_vpd | fast_cold, vdr 0.9 V | at most 100 uA | 5.848 | 94.152 | met | rest, extracted antil_core, other blocks schematic |
| vdd_absent_vpd | slow_hot, vdr 0.9 V | at most 100 uA | 29.69 | 70.31 | met | rest, extracted antil_core, other blocks schematic |
| vpd_absent_vdr | fast_cold, vdr 0.9 V | at most 1 mA | -8.465e-06 | 1.00001 | met | rest, extracted antil_core, other blocks schematic |
| vpd_absent_vdr | slow_hot, vdr 0.9 V | at most 1 mA | 3.252e-07 | 1 | met | rest, extracted antil_core, other blocks schematic |
| core_f_high | typical | at least 1.95 GHz | 2.13253 | 0.18253 | met | core_tank, extracted antil_core |
| core_f_high | slow_hot | at least 1.95 GHz | 2.05826 | 0.10826 | met | core_tank, extracted antil_core |
| core_f_high | fast_cold | at least 1.95 GHz | 2.21483 | 0.26483 | met | core_tank, extracted antil_core |
<!-- rows: end -->

The lock range is the sum of the edges that one locked run a side proves, each less the detector's bound (about
1.6 MHz over the 36 ns that each run observes). The runs are placed 36 MHz from the free-running frequency (20.7 MHz
at -12 dBm) and step 3 MHz inwards only when they slip, so the figure is a lower bound set by that placement, the
same at every corner. Every corner locked at the first placement on both sides at both input powers. The edges
themselves lie further out, 37 to 44 MHz a side at -6 dBm (Integration, above).

The lv stress figure is the largest voltage between any two terminals of any lv device of the IP (core,
pre-driver, activity detector, enables and prescaler), bulk included, over the whole run. Both pairs of the core sit
in isolated p-wells, so the drain-to-bulk voltage of the cross-coupled pair does not set it. In calibration at
fast_cold the prescaler's first stage sets it, 1.494 V, and 1.4996 V in the worst mismatch sample.

After the tank starts at slow_cold the first lv stage of the pre-driver swings 91% of VDD and the self-biased hv
stage 100% of VPD (startup bench). At slow_hot and 1.91 GHz the switch gates swing from 0.35 to 1.81 V over the
last 10 ns of the pa run, and at fast_cold with 0.9 V from -0.11 to 2.34 V (Gate drive, above, and the plot
below).

With PA_EN low, with the tank stopped, or without VDD the switch gates are held at VSS, and the drain supply draws
under 10 uA in every such state at fast_cold and slow_hot (Integration, above). While transmitting, each rail's
ripple at f0 stays under 2.0% (fast_cold, drain node) and the activity detector's sense node stays at least
0.47 V below its threshold (slow_hot). No noise figure of the driver is given.

## Plots

The tuning, power, lock and waveform plots are drawn by the script beside each in doc/plots from the sign-off
output of the whole CI run on commit 607b1b3. The layouts are drawn by plot_layout.py from the GDS that `make
layout` builds and by plot_flow.py from the final GDS of the flow in the whole CI run on commit 93cc92b.

![Free-running frequency against bank code at the four corners](plots/tuning_corners.png)

The tuning tables of the model bench (plot_tuning_corners.py), summed from code 0 and each bit alone, with the codes
simulated on the transistors marked. slow_cold and slow_hot lie on top of each other.

![Output power and PAE against drain supply](plots/power_vdr.png)

Output power and PAE of the locked IP against VDR (plot_power_vdr.py). The markers are the model bench's locked
run on the transistors at 0.8, 0.85 and 0.9 V, and the lines are the fitted model. At 0.8 V the pa bench at the
band edges gives the figures of the table above.

![Lock range against available input power](plots/lock_power.png)

Lock range against available input power at 1.88 GHz (plot_lock_power.py). The circles are the lock bench's proven
lower bounds and the bars the edges that `make lock-edges` brackets within 1 MHz (doc/lock_edges.md). The right
panel shows where each run of the lock bench was placed, the edges it proves and the bracketed edges.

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
