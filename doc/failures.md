# Design failures

Each entry is a failure met while the first cut was built, with its cause and the fix that was made. Figures
come from scratch runs of the schematic.

## Driver core

| Failure | Cause | Fix |
|---|---|---|
| The tank slipped at 30 MHz detuning at typical. | A 10 um injection pair did not switch fully on the 0.32 V peak drive. | Injection pair widened to 30 um, which locks at plus and minus 30 MHz at every corner. |
| The injection device reached 1.54 V drain-source when locked at fast_cold. | Its source dipped to 0.35 V under the 0.56 V tank swing. | Injection gate bias raised from 0.95 V to 1.05 V, which gives 1.45 V. |
| Branch Q of the bank was 24.8 at slow_cold. | Switch of 5 um for each unit of weight. | 5.5 um for each unit, branch Q 27.5. |
| The bank step from code 31 to 32 is 1.65 LSB. | Each bit's off state carries about 1 fF of fixed overhead (bias resistors, switch end diffusions). | Wire loads scaled to 0.5 fF a unit on the schematic. Closed on the drawn core, whose unit MIMs grow toward bit 0 (see the layout table). |
| Drain-to-bulk of the pair and the injection devices reaches 1.9 V at fast_cold, above the kit's 1.6 V rating and the 1.5 V project row. | The tank is centred on VDD and swings 0.56 V a side. | Both pairs moved into isolated p-wells over deep n-well, biased from the bias string at 0.49 VDD (pair) and 0.4 VDD (injection pair). The peak is 1.38 V in calibration (tuning bench) and 1.40 V locked (lock bench, 1.88 GHz, -6 dBm), both at fast_cold on the schematic. |
| A tank offset of 0.1 V given by .ic started the oscillation with a large overshoot. | The coils hold the offset as a DC current at the operating point (0.1 V over 1.57 ohm). | The benches use a 10 mV offset, which starts the tank at about its settled amplitude. |

## Driver core layout

These were met while the core was drawn, and their figures come from its extraction.

| Failure | Cause | Fix |
|---|---|---|
| The first drawn core ran 150 MHz lower at code 0 than its schematic (core_tank bench, typical, extracted). | The extraction holds about 200 fF on each tank node and up to 110 fF on each bit node, against the schematic's 30 fF and 16 fF estimates. | Rails cut to the span of their ties, source and drain strips ended at their own strap, and the fixed tank MIM cut from 32 to two 20.8 um squares, which brings code 0 back to 2.13 GHz extracted. |
| LVS found 57 bank units a side with bottom plates of their own. | The Metal5 of each column was painted only below its last unit. | Each column's Metal5 runs from its first unit to its strap. |
| The b5 to b0 ports were shorted to the substrate. | The Metal2 line from each switch row's substrate tap to VSS crossed the gate strap of the pmos of the row below. | The tap line runs on Metal4. |
| Six ports were shorted after the rails were cut to length. | Their labels were placed before the rail under them was painted. | Each rail is painted before its label. |
| No rppd was extracted. | Magic leaves EXTBlock (111/0) out of its GDS, and LVS needs it over the whole body. | layout/extblock.py adds it over each rppd's pSD after Magic writes the GDS. |
| The fixed tank MIM could not be drawn at 32 um. | The kit's cap_cmim generator stops at 30 um a side. | Two equal MIMs in parallel, in the schematic and in the layout. |
| LU.b flagged the bias inverters' nmos. | No substrate tie within 20 um. | A tap beside each inverter nmos, tied to its VSS strap. |
| A tuning run of the whole IP on the first extraction took 81.7 s of CPU against 24.2 s on the schematic (typical). | Magic extracts every finger as a device of its own, 295 MOS in all. | Fewer, wider fingers where no ratio depends on the finger (pair, injection pair, enables, bank switches), 144 MOS and 37.2 s. |
| The tail current rose from 3.04 to 3.66 mA at typical when the tail was drawn in 12 um fingers (scratch operating point). | The model's narrow-width dependence, against the 4 um diode. | Both tails stay units of the diode, 30 and 15 fingers of 4 um. |
| The extracted bank was not binary. For each unit, bit 0 gave 67% of bit 3's step, bit 1 84% and bit 2 95%, and centre_error was 11.31 MHz (trim, slow_cold, nominal sample). | Every bit node carries 23 to 29 fF of extracted capacitance to VSS whatever the bit's size (wiring and the two bias resistors), besides its switch junctions, and this takes a larger share of a small bit's units. | Unit sides of 6.15, 5.7, 5.4, 5.25, 5.15 and 5.1 um from bit 0 to bit 5 in the schematic and the layout script. Each bit's step in 1/f^2 from code 0 is within 1.1% of twice the step of the bit below, and centre_error is 6.24 MHz on the nominal sample and 5.94 to 6.41 MHz over the 8 samples (trim, slow_cold). |

## Pre-driver and output stage

| Failure | Cause | Fix |
|---|---|---|
| The switch gate stuck at VPD and the NAND output did not swing. | First hv sizes too small for the switch load. | Self-biased hv stage 45/120 um, NAND2 60+60/120 um, final inverter 80/224 um. |
| The drains swung only 0.5 V (9.5 dBm at typical). | The plan's load of about 6.5 ohm a side with 3 nH chokes. | Lattice reactance raised to 42 ohm with a 0.9 skew, chokes cut to 2 nH. |
| The assisting devices conducted through the whole cycle. | Gates biased at VDD while the drains swung only 0.5 V. | With the drains swinging to about 2 VDR the assisting gates fall to 0.6 V in their off half. |
| The assisting gate bias drifted for about 40 ns. | 4 kohm with 10 pF. | 1 kohm, 10 ns settling for 0.25 mW a side. |
| Start-up of the hv stage was 10 to 15 ns late and its duty drifted. | Self-bias resistor of 15.6 kohm with 1 pF. | 2.6 kohm with 2.5 pF. |
| The hv stage's duty moved between 36 and 62% with size and corner. | A self-biased stage sets its duty from its own trip point. | P/N of 2.7 puts the trip near VPD/2. |
| The lv stages gave sinusoidal outputs at slow_hot and the switch gate reached only 1.3 V. | Chain of 1/2, 2/4, 8/16 um. | lv stages 3.5/7, 5/10, 18/36 um. |
| An assisting pair wider than 400 um lowered drain efficiency. | Its capacitance and its conduction at the wrong time. | 400 um. |
| PAE is 20% at typical and output power 10.5 dBm at slow_hot. | The lattice balun's capacitive arms load the drain harmonics, so the drains peak at 2 to 2.6 VDR and no Class-E waveform forms; the hv pre-driver takes about 52 mW of VPD. | Open, listed in signoff/pending. The network needs a harmonic termination that lets the drains swing toward 3.5 VDR, which is an architecture change. |
| With the assisting bias fixed halfway from VDR to VDD and the tank stopped, the output stage ran on its own at fast_cold (7.3 dBm out, 34 mW from VDR). | The cross-coupled assisting pair keeps its loop gain whenever its bias is up, whatever the driven switches do. | The assisting bias is 0.8 of the mean of the two switch gates, so it is present only while the switches are driven. |
| The switch gates stuck at VPD, 165 mW from VDR. | The coupled level shift's nmos reference (0.75 V) was far above the pmos one in strength. | The nmos reference runs near 0.5 uA/um and the pmos one near 4 uA/um, so the shift rests at VPD. |
| The switch-gate peak fell from 2.26 to 1.68 V during a 40 ns run at slow_hot. | The coupled gates drift to their references through 48 kohm, so the duty kept changing long after the tank settled. | Gate resistors cut to 2.1 kohm. The references still set the drift, see the next row. |
| At slow_hot the switch gates sat near VPD for the first 30 ns of the pa run (131.7 mW from VDR), then the output peaked at 12.2 dBm near 44 ns and fell to 2.2 dBm by 80 ns. | The duty of the coupled level shift follows the balance of its two references exponentially. In scratch runs 7 mV on the nmos reference moved the output by about 4 dB, and the pmos reference drifted by 0.18 V over the first 90 ns. | Open. The level shift needs a loop that holds its duty, with the rest state kept at VSS. |
| With the first cut's self-biased hv stage rebiased from a small replica of itself whose nmos is weaker (p/n 4 against 2.7), the output path rested safely (0.03 and 0.08 mA at fast_cold and slow_hot with the tank stopped) but gave -37 dBm at slow_hot and 12.87 dBm at typical with 0.9 V. With p/n 3.2 and 3.0 it transmitted 13.05 and 13.35 dBm at typical, and the rest current was 64 to 296 mA. | The replica's offset that keeps the rest state at VSS at every corner is larger than the coupled swing at slow_hot, so the stage never toggles there. Scratch pa and rest runs in copies of the project, not a recorded point on pout or pae. | Not taken. The coupled level shift of the third point stays, with its slow-corner start-up listed in signoff/pending. |
| With the third recorded point, the system bench at slow_hot gave -51 dBm at OUT and no lock after calibration, and the pa bench 0.24 dBm after 93 ns. | The coupled level shift's duty drifts until the switch gates stay near VSS. | The first cut's output path stands again, which transmits 10.4 to 10.6 dBm at slow_hot and locks at every corner, and its rest current is listed as open. |
| The two chokes were 2.6 and 2.17 nH in the first of the three recorded points. | Editing slip. | Both 2.6 nH from the second point on. |
| A 1.35 pF capacitor at the balun port lowered the drain voltage at turn-on to 0.35 V at slow_hot, but cost about 2.9 dB. | The port capacitor detunes the lattice away from 25 ohm a drain. | Left out of the third point. |

## Supply states, package and decoupling

Figures in this section come from `signoff sim` runs of single benches at one corner on the working tree of the
supply-state change (driver core extracted, other blocks schematic), not from the whole CI run.

| Failure | Cause | Fix |
|---|---|---|
| With the supplies behind the package model and only the drain node and VPD decoupled, slow_hot at 0.8 V and 1.91 GHz fell from 11.16 dBm and 14.61% (ideal supplies) to 10.74 dBm and 13.52%. | The tank's centre taps sit on VDD, so the VDD pin bouncing on its 1 nH moved the free-running frequency and the lock point. A drain capacitance of 300 pF instead of 100 pF gave 10.76 dBm, so the drain node was not the cause. | 50 pF on VDD gave 11.06 dBm and 14.33%. The final decoupling (below) gives 11.12 dBm and 14.49%. |
| The first activity detector, an edge detector on each tap, kept the output stage on with IBIAS absent at fast_cold, with both switches driven in phase and 110 mA from VDR, until ngspice stopped with a time step too small. | With the tank still, the two pre-driver chains rest at their trip points and ring together on the supply, so each tap had edges although the tank did not swing. | Each pull-down of the sense node is gated by one tap with its source on the other, so only a difference between the taps enables the output stage. The dead-driver case then settles its gates in 22 ns at fast_cold. |
| With IBIAS absent and OSC_EN high, both pre-driver chains rang together at 737 MHz, with 0.24 V peak to peak on the chip's VDD at fast_cold. | A bare decoupling capacitor and the 1 nH pin form a resonator near 700 MHz with a Q of about 45, and a chain left at its trip point has gain to spare. | Half of the VDD and VPD decoupling sits behind 4.4 ohm of rsil, near the rail's characteristic impedance, which cut the ripple on VDD to 24 mV. The chains still ring in phase with no input, which only the enable keeps off the switches, and this draws about 4.5 mA from VPD and 2.7 mA from VDD in that state. |
| The rest bench's dead-driver case stopped with a time step too small on a drain node at fast_cold. | Trapezoidal integration while a dying ring switches one side of the output stage. | Gear integration in the rest bench only, with a 50 ps step limit. |
| With every lv device read, lv stress in calibration reached 1.59 V at fast_cold, on the prescaler's first stage, against 1.5 V. | Clock feedthrough pushed the TSPC stages' dynamic nodes about 0.3 V past the rails. | About 5 fF of cap_cmim on each dynamic node, which held a scratch deck of the prescaler to 1.45 V at fast_cold and still divided 2.4 GHz at slow_hot and slow_cold. The tuning bench then read 1.495 V at fast_cold, and 1.4965 V in the worst of its 8 mismatch samples, so the row is met with little to spare. Larger capacitors on the first stage stopped its division at 2.2 GHz at slow_hot. |
| The package and decoupling changed the output stage at fast_cold with 0.9 V and 1.85 GHz: 16.02 dBm, 22.19%, 179.1 mW of DC power and stress peaks of 2.32 V drain-source and 2.83 V drain-gate. | The drain decoupling holds VDR, so the drains overshoot less than with the landed design's ideal supply, whose whole CI run read 2.77 and 2.95 V at this point. | Recorded here. dc_power is limited at typical, and the stress rows stay met. |
| In the whole CI run on commit 93cc92b the best corner's PAE fell from 23.72 to 21.49% (slow_cold, 1.85 GHz, 0.8 V) and its output power from 13.85 to 13.53 dBm against the landed design, while the worst case rose (14.08 to 14.31% and 10.41 to 10.90 dBm, slow_hot). | Only partly found. A scratch run without the package gave 21.9%, so the package costs about 0.4 points there. Shorting the pre-driver's new feedback switches gave 20.36%, so they are not the cause. The rest comes from the other changes to the pre-driver and the output stage's bias, which were not taken apart. | Recorded. pout and pae stay in signoff/pending with the new figures. |
| The first `make lock-edges` run lost the lower edge at fast_cold and -6 dBm: ngspice stopped with a time step too small on a drain node 2.8 ns into the run at 38.5 MHz. | The trapezoidal rule at the output stage's turn-on, as in the rest bench. A second attempt that moved the run by 0.1 MHz stalled as well. | A run that stalls runs again at the same detuning with a 5 ps step limit, which got through that run in the final `make lock-edges` run. The move was taken out again. |
| The pin-load deck of `make pins` found no operating point at fast_cold (gmin and source stepping failed, then the transient operating point). | Not found. Typical and slow_hot converge with the same deck. | Open. The pin loads are given at typical and slow_hot. |

## Resonant gate drive

Figures in this section come from the pa bench (`signoff sim ... pa`, driver core extracted, other blocks schematic,
-6 dBm) run in copies of the project at commit 4d3cd58 with only the named changes, before the design point was
committed. Unless a row says otherwise they are at slow_hot, 0.8 V and 1.91 GHz.

| Failure | Cause | Fix |
|---|---|---|
| The first cut's switch gate swung only from 0.53 to 2.15 V, above 0.7 V for 308 degrees of the cycle, and the switch closed on 1.32 V (pa bench on commit 4d3cd58, the first run that printed these figures). | The 80 um NMOS of the final inverter cannot pull the 440 um gate below about 0.5 V within its half cycle, so the switch never turns fully off. | The gate is AC coupled through 12 pF and takes its DC level from the coil's mid node. |
| With the coupling, a 40 um diode on the mid node (0.87 V at rest), a 40/112 um final inverter and 7 nH coils, slow_hot fell to 8.12 dBm and 11.04%, with the gate between -0.46 and 1.70 V. | The gate capacitance rises steeply above threshold, which flattens the positive half of the gate wave, so a DC level near threshold leaves too little peak at slow_hot. A 10 um diode (about 1.0 V) with the 80/224 um inverter still gave only 10.22 dBm. | A 3 um diode at about 100 uA/um puts the mid node near 1.1 V, and the gate peaks at 1.8 V at slow_hot. |
| Coils of 3 to 4.5 nH with the 12 pF coupling lowered the gate peak and raised VPD (3 nH: 10.93 dBm, 14.68%, 31.1 mW of VPD against 12.0 dBm, 19.47% and 26.2 mW at 6 nH). A voltage step-up with a 3 pF coupling and a 4 nH coil gave 11.09 dBm and 16.08%. | A coil that tunes out more than the gate's capacitance makes the final inverter supply the difference, and the step-up depends on a gate capacitance that changes through the cycle. | Coils of 5.5 nH with 700 um switches. |
| With the self-biased hv stage shrunk to 30/80 um and the NAND to 30/60 um the switch gate stayed above 0.7 V for the whole cycle at slow_hot (8.31 dBm, 7.67%). At 34/90 um with a 45/90 um NAND it conducted 277 degrees (19.40% at slow_hot, 21.36% at fast_cold with 0.8 V and 1.85 GHz). | The self-biased stage sets the duty from its own trip point, and a smaller stage loses its swing at slow_hot. | The self-biased stage keeps 45/120 um. Only the NAND (45/90 um) and the final inverter (60/168 um) shrink. |
| ngspice stopped with a time step too small on a drain node 2.7 to 3.3 ns into four of the pa runs at fast_cold, and the rest bench's OSC_EN-falling case stopped at 4.2 ns at fast_cold under gear integration. | The output stage's turn-on, as at the lock edges, now with 700 um switches. | The pa and lock runs and every rest case run again once with a 5 ps step limit when ngspice reports a time step too small. |
| The on-time at fast_cold stayed at 210 degrees (58%) instead of 45 to 50%. | The diode tracks the hv threshold by only about 0.07 V from slow_hot to fast_cold, and every lower DC level tried cost output power at slow_hot. | Open. Zero-voltage switching was not pursued, so the drain still peaks near 2.5 V at fast_cold with 0.9 V. |

## Ways out of transmission

Figures in this section come from the shutdown bench (`signoff sim signoff/antil.toml shutdown`, fast_cold, 0.9 V
drain, 1.85 GHz, -6 dBm, code 46, driver core extracted, other blocks schematic), run on commit 6882ff0 with the
bench added and on the working tree of the fix. The event comes 160 ns after the enables rise.

| Failure | Cause | Fix |
|---|---|---|
| A reset of the logic (OSC_EN, INJ_EN, PA_EN and the bank falling together) while locked and transmitting drove the switches to 3.54 V drain-source and 3.68 V drain-gate, and OSC_EN falling alone to 3.62 and 3.85 V, against 3.3 V. | The lv park pulled the first lv gate to VDD, so stage3 fell and, through the 2.5 pF coupling, the hv stage's output rose. Both final inverters then went to VPD while the hv enable was still high. The common-mode step through the 12 pF couplings lifted both gates and the mid node to about 2.2 V, both switches conducted and the chokes charged, and when the enable fell the switches opened on that current. | The lv park pulls the first lv gate to VSS, so stage3 rises and both final inverters stay at VSS. Both cases then peak at 2.35 and 2.62 V, the transmitting figures. |
| With the park changed alone, OSC_EN falling with PA_EN high left the output stage enabled for 28 ns at fast_cold and 45 ns at slow_hot, until the detector released. The gates crept back toward the mid node's bias (0.6 V at fast_cold), the assisting pair kept the drains ringing between 0.3 and 1.6 V, and the gates reached 0.1 V only about 75 ns after the event at slow_hot. | The hv enable fell only once the activity detector released, about 30 ns after the taps stopped. | A 4 um hv pmos pulls the enable's input toward disabled while the fail-safe run signal is low, which follows OSC_EN within about 3 ns. The gates then reach VSS 8.8 ns after OSC_EN falls at fast_cold and 16.5 ns at slow_hot. |
| With the run signal pulling on the enable, VPD drew 29.7 uA at slow_hot with VDD held at 0.7 V and the enables up (rest bench, VDD absent and rising, whole CI runs from commit 0d7cc52 on), against 1.2 uA before and the project row's 100 uA. | Not taken apart. The 4 um pmos on the enable's input is the only change to that path, and at 0.7 V the enable's nmos stack, gated by VDD, PA_EN and the detector, can be partly on against it. | Recorded. The row stays met. |
| The stress rows and the rest bench passed with the fault in place, and the shutdown bench's first cut, whose event came 51 ns after the enables rose, read only 3.12 V for OSC_EN falling. | The stress rows read the pa bench's steady run and turn-on, and the rest bench reads currents and gate levels, not drain peaks. The output stage's bias nodes charge from VSS when it is enabled and take about 120 ns to settle at fast_cold, and the fault grows with the mid node's level. | The shutdown rows hold the drain peaks from the event on, with the event after 160 ns and a row that holds the output settled within 0.05 dB before it. |

## Recorded points on pout and pae

Points 1 to 3 are the whole IP through the pa bench at 1.88 GHz and -6 dBm, schematic, with the drain supply given.
Stress is the peak over the four output devices in the measured window.

| Point | Corner, drain supply | pout (dBm) | PAE (%) | DC power (mW) | VDD, VPD, VDR (mW) | VDS, VDG peak (V) |
|---|---|---|---|---|---|---|
| 1 | slow_hot, 0.8 V | 10.22 | 13.78 | 74.59 | 11.79, 29.74, 33.06 | 1.49, 1.59 |
| 1 | fast_cold, 0.8 V | 14.5 | 18.86 | 148.1 | 18.7, 68.32, 61.08 | 2.13, 2.56 |
| 1 | typical, 0.9 V | 14.55 | 22.09 | 127.9 | 15.25, 48.17, 64.47 | 2.13, 2.13 |
| 2 | slow_hot, 0.8 V | 9.02 | 5.60 | 138.1 | 11.97, 25.33, 100.8 | 2.02, 2.32 |
| 2 | fast_cold, 0.8 V | 13.5 | 14.96 | 147.9 | 19.73, 70.1, 58.1 | 2.45, 2.55 |
| 2 | typical, 0.9 V | 13.67 | 17.75 | 129.7 | 15.73, 48.94, 65.06 | 2.60, 2.62 |
| 3 | slow_hot, 0.8 V | 8.49 | 4.07 | 167.3 | 12.01, 23.65, 131.7 | 1.61, 1.95 |
| 3 | fast_cold, 0.8 V | 14.56 | 17.88 | 158.4 | 19.77, 70.0, 68.66 | 2.02, 2.54 |
| 3 | typical, 0.9 V | 15.09 | 22.16 | 144.7 | 15.78, 48.88, 80.05 | 2.14, 2.26 |

Point 1 is the best point of the scratch studies rebuilt in the project: 600 um driven and 450 um assisting
switches, assisting bias at 0.8 of the mean of the switch gates (0.9 to 1.1 V), a 25 ohm lattice, lv stages with the enable in an lv NAND, a 250/250 um
hv level shift with each gate coupled and biased near its threshold, and a 90/180 um final inverter. Its level-shift
references (0.3 uA/um nmos, 25 uA/um pmos) let the duty fall through the run, and its chokes were unequal. It was
limited by the drive: the switch gate reached 1.7 to 1.8 V at slow_hot in the measured window.

Point 2 sets the turn-on voltage with the balun's tuning capacitors and the shunt capacitance. In scratch runs a
capacitor across the drains (0.6 and 1.35 pF) raised the drain voltage at turn-on, and one at the port lowered it to
0.35 V at slow_hot, the lowest seen, with the drive of point 2. The port capacitor of 1.35 pF was taken. It cost
about 3 dB of output, and zero-voltage switching was not reached. At slow_hot the level shift had not settled in the
40 ns run.

Point 3 keeps the level-shift references of point 2 with the nmos reference trimmed, and drops the port capacitor.
Scratch runs of the output path alone gave 12.1 dBm and an estimated 16% PAE at slow_hot at 40 to 50 ns. In the
whole IP the level shift held the switch gates near VPD for the first 30 ns at slow_hot, so the run measured the
drains while shorted through the chokes. The same deck, rerun by hand with its transient extended to 80 ns,
peaked at 12.2 dBm and 15.5% PAE over 40 to 48 ns and fell to 2.2 dBm by 80 ns. pae at fast_cold is limited by VPD
(70 mW at 2.75 V) in all three points.

Point 4 is the resonant gate drive now in the product: each final inverter (60/168 um, after a 45/90 um NAND)
is coupled to its switch gate through 12 pF, a 5.5 nH coil (Q 15) ties each gate to a mid node that a 3 um diode
holds near 1.1 V, the switches are 700 um, the assisting pair stays at 400 um, and the lattice has 4.23 nH and
1.69 pF arms for 50 ohm across the drains. Its figures come from the whole CI run on commit 4dd9932 (pa bench,
driver core extracted, other blocks schematic, -6 dBm, 0.8 V drain unless stated), at both band edges.

| Corner, carrier | pout (dBm) | PAE (%) | DC power (mW) | VDD, VPD, VDR (mW) | Conduction, drain at closing |
|---|---|---|---|---|---|
| slow_hot, 1.85 GHz | 11.83 | 19.26 | 77.81 | 7.20, 23.67, 46.94 | 260 degrees, 1.37 V |
| slow_hot, 1.91 GHz | 12.00 | 19.72 | 79.03 | 7.14, 23.86, 48.04 | 263 degrees, 1.44 V |
| fast_cold, 1.85 GHz | 14.70 | 20.83 | 140.6 | 10.78, 64.02, 65.77 | 211 degrees, 1.57 V |
| fast_cold, 1.91 GHz | 14.71 | 20.99 | 139.6 | 11.01, 65.15, 63.41 | 210 degrees, 1.61 V |
| typical, 1.85 GHz | 14.10 | 23.57 | 108.0 | 9.03, 41.63, 57.38 | 226 degrees, 1.49 V |
| typical, 1.91 GHz | 14.17 | 23.47 | 110.3 | 8.93, 42.45, 58.93 | 228 degrees, 1.59 V |
| slow_cold, 1.85 GHz | 13.81 | 25.94 | 91.75 | 7.29, 27.05, 57.41 | 245 degrees, 1.47 V |
| slow_cold, 1.91 GHz | 13.76 | 25.62 | 91.70 | 7.32, 27.30, 57.09 | 245 degrees, 1.52 V |
| typical, 1.91 GHz, 0.9 V (dc_power) | 15.16 | 26.08 | 124.7 | 8.93, 42.50, 73.29 | 228 degrees, 1.75 V |
| fast_cold, 1.85 GHz, 0.9 V (stress) | 15.76 | 24.15 | 154.8 | 10.78, 64.16, 79.89 | 211 degrees, 1.73 V |

Against the first cut it gains 0.9 dB and 5.0 points at slow_hot, 1.9 points at fast_cold and 3.4 points at
typical, and pae is met at slow_cold. Its stress peaks at fast_cold with 0.9 V are 2.51 V drain-source, 3.08 V
drain-gate and 2.67 V gate-source, and dc_power is 124.7 mW. It stays short of the goal set for this attempt
(22% at slow_hot and fast_cold, 12 dBm at slow_hot) at both corners, and pout at slow_hot misses 13 dBm by 1.2 dB.

What limits it. At slow_hot the switch channels take 21.3 of the 48.0 mW from VDR, because the gate peaks at only
1.8 V and the switches close on 1.4 V. The weak hv PMOS at ss and 85 C rounds every stage of the chain, so the
drive reaching the coupling capacitor is a sine of about 0.76 V amplitude (a scratch pa run of the same netlist
with the inner nodes saved), and a wider switch or a smaller coil
lowers the gate peak further (pa sweep document). At fast_cold VPD takes 64 mW of 141 mW, 30 mW of it in the two
final inverters, which still switch hard into the gate's capacitance at the harmonics: a coil across a
hard-switched node returns no charge at the edges, so the coil and the smaller NAND and final inverter together
saved only 7 to 12 mW of VPD against the first cut. The 30 mW and the 10.2 mW below are the final inverters'
PMOS channel currents in scratch pa runs of the same netlist.

The bound this leaves. Had the final inverters taken nothing, with every other figure of these runs kept, PAE
would be about 22.7% at slow_hot (10.2 of 23.9 mW of VPD) and about 26.5% at fast_cold. The earlier bound of
about 21% assumed every gate charge paid at VPD, so the resonant drive as built moves it by about 2 points at
slow_hot. Past that, 25% at slow_hot needs the drains to close nearer VSS, since the devices' channels take 45% of
VDR there, and a final stage whose edges the gate tank sets (a driver with dead time that lets the coil swing the
gate), neither of which this attempt has. pout and pae stay in signoff/pending with these figures after four
recorded attempts.

## Benches

| Failure | Cause | Fix |
|---|---|---|
| The lock bench reported 54 MHz at typical, where later runs locked over 78 MHz. | Adler's estimate from two locked runs reads about 60 MHz at this injection ratio, and the edge carriers were placed inside it. | The first carrier of each side is placed at 1.3 times the estimate, and the next ones step inwards until one locks. |
| A whole-IP run cost about 2 s of CPU a simulated nanosecond, which put CI well over two hours. | Gear integration with reltol 1e-4 and a 5 ps step limit, with the step set by the limit rather than by the error. | Default trapezoidal integration with a 10 ps limit in every bench but the co-simulation; the three settings gave tank frequencies within 2.5 MHz of each other at 2.2 GHz in a scratch comparison at fast_cold. |
| The trim bench's sum of each bit's own step read 4.5 MHz above the full run at code 63 (slow_cold, nominal sample, schematic), which took the centre error to 13.0 MHz. | On the transistors the whole bank adds about 1% more capacitance than the sum of its bits alone. | The sum carries a curvature fitted at code 63, and the largest deviation at the check codes fell to 0.91 MHz (code 31). |
| The pa bench read a window outside its own data at slow_hot (82.4 ns asked of an 82.43 ns run). | The adaptive run length was written into the deck with four digits, which cut it short. | The run length is a whole 0.1 ns and is written with six digits. |
| The first pa run with the loss figures stopped with no vector @n.xdut.xpa.xm_switch_p.nsg13_hv_nmos[ids] (slow_hot, commit 4d3cd58 before its commit). | ngspice writes a saved device current into the raw file as i(@n...[ids]), not under the name it was saved by. | The bench reads the currents under the name the raw file gives them. |
| The first cut of the extended pa sweep computed the balun's cap_cmim side in the wrong unit, so a load point would have run with the wrong lattice. | A unit slip in the capacitance per area. | Fixed before any pa run. The sweep now checks that the design point's own variants leave spice/ unchanged, which is how the slip was found. |
| The planted tail mirror fault was not counted as caught. | The startup bench stopped with an error on the dead tank, and signoff counts a crash as no catch. | The settled amplitude is a figure with its own row, startup_amplitude, and no start-up time is printed under the floor. |
| The co-simulation at fast_cold took about 20 minutes on the extracted core, near the system bench's 30-minute time-out, which a slower machine would pass. | The extraction's wiring adds about half to every whole-IP run. | Time-outs of 60 minutes for the system bench and 10 for a trim sample. KLU, which made a free-running run a fifth faster with the same frequencies, is used in every transient but the start-up deck's .noise run. |
| A whole CI run took 221 CPU minutes before KLU (48.5 minutes on 8 cores, with other work on the machine). | The extracted core and the bank fault's eight trim samples. | KLU in every transient; the whole CI is recorded in the benches document. |
| The rest bench's calibration case found no operating point. | PS_EN held high from the start leaves the running TSPC chain with no DC solution, as the prescaler's other benches found. | PS_EN rises at 0.5 ns in that case. |
| The rest bench's VDD sweep stopped with "not a transient plot". | The raw file reader accepted only transients. | The reader takes the plot's scale, time or v(v-sweep), and fails on the other kind. |
| The rest bench's off current on VDD read 125 uA at fast_cold where the pin drew 25 uA (single rest-bench runs, schematic with the driver core extracted). | The board's VDD source also fed the logic supply, and through it IBIAS and the logic pins. | The logic supply's current is taken off the VDD source's, with a test. |
| The pin-load deck of `make pins` hung at its operating point with PS_EN high. | The prescaler's dynamic nodes have no DC path without a clock. | .options rshunt=1e12, six decades under the smallest pin's susceptance; the PS_EN-low figure stayed the same to 8 digits. |
| The pins measurement's first tests let a factor of 2 in a capacitance pass. | pytest's default absolute tolerance of 1e-12 is larger than a capacitance in farads. | The tests compare in fF and ps. |
| From a clone whose folder name has a capital letter, the system bench ran with no logic and still printed its figures (function_typical 0). | ngspice lowercases the d_cosim model's arguments, so the compiled logic's absolute path named no file. | The compiled logic is copied into the run folder under a lower-case relative name, and the bench fails on the co-simulator's log of an unopened input, no ports or mismatched port counts. |
| `make model-parameters` with a garbled sign-off output overwrote all four committed parameter files. | The copy wrote each file as it read it. | Every input is read and checked before any file is written, with tests on garbled and missing inputs. |
| The real-number model lay 1.28 dB below the settled transistors at slow_hot and 0.8 V (11.50 against 12.78 dBm at 1.88 GHz), and the recorded output power and PAE were read before the output settled: 11.83 dBm and 19.26% at slow_hot against 12.84 dBm and 22.23% settled, and 20.83% at fast_cold against 19.77% (1.85 GHz). Settled figures from `signoff sim` of the pa and model benches at every corner on the working tree of the fix, driver core extracted. | The output stage's bias nodes charge from VSS when the detector first enables it, the gate coils' mid node through its diode and the assisting bias through its pass device. At slow_hot the output keeps rising for about 200 ns, and at fast_cold it falls by 0.06 dB over 100 ns. The pa bench read the last 10 ns of a 40 ns run and the model bench its first drain segment 20 ns after the enables rose, and model_agreement compared the model with that same early segment at 0.85 V, where it showed 0.076 dB. | The pa bench reads at the settled time (see the next row), and the model bench's first segment ends there while each drain segment holds the settling check's two windows. pa_settled, pa_settled_full_drain and model_settled hold the output within 0.05 dB of its level 40 ns earlier, and model_agreement takes the worst of 0.8, 0.85 and 0.9 V. |
| With readings at 240 ns at the slow process and 160 ns otherwise, the whole CI run on commit 5091d54 took 251 CPU minutes against the plan's 200, 45 of them in the pa bench and 28 in the model bench. | The mid node's diode, about 2 kohm small-signal at slow_hot, recharged the 4 pF mid capacitor and the 24 pF of couplings with a time constant near 80 ns, and the 10 um pass device of the assisting bias, working near cutoff, charged the 20 pF of assisting gates in about 40 ns. | The mid-node capacitor is 1 pF, so the couplings' step when the stage is enabled lands the node near its bias, and the pass device is 40 um. At 1.91 GHz and 0.8 V the output then settles within 0.05 dB of its level 40 ns earlier by 140 ns at slow_hot (12.74 dBm, 21.82% against 12.70 dBm, 21.65% before), by 100 ns at typical and by 120 ns at fast_cold (19.28% against 19.33%), and the benches read at 160 ns at the slow process and 120 ns otherwise (pa bench in copies of the project at commit 5091d54 with only these changes). |
| In the whole CI run on commit c2ea600, six transmitting runs at fast_cold (one pa, three lock and both shutdown runs) stalled 2.8 ns in on a drain node and ran again whole with a 5 ps step limit, about 14 CPU minutes in all. Gear integration at 10 ps stalled as well, and moved slow_hot at 1.91 GHz from 12.75 to 12.71 dBm and from 21.81 to 21.63%. | The output stage's turn-on, as before. | A source with a corner every 5 ps through the turn-on holds ngspice to 5 ps there. From 1 to 8 ns the pa run at fast_cold, 0.9 V and 1.85 GHz ran through at once (15.73 dBm, 23.33%, against 15.74 dBm and 23.39% from the whole 5 ps run) and slow_hot at 1.91 GHz gave the same figures as without it, but ngspice cuts its step after every corner, so the whole CI run on commit 88ddfbb took 222 CPU minutes with no stall, the lock bench 7 minutes more than before. The corners now run from 2 to 4 ns, where every stall lay, and the four stalling fast_cold runs (pa, shutdown, lock at -6 and -12 dBm) ran through with it. |
| The planted bank fault reran the trim bench's eight mismatch samples, 18 CPU minutes in the whole CI run on commit c2ea600. | A fault reruns every point of the row that it fails, and centre_error runs eight samples. | The fault fails centre_error_nominal, the same figure on the nominal die at slow_cold, which adds one trim run to the sign-off. The patched copy reads 54.2 MHz there against 12 MHz (trim bench on commit c2ea600 with the patch applied). |
| The whole CI run on commit bd2d6ab stopped the model bench at slow_cold after its 13-minute time-out, 4 ns before the end of its 320 ns locked run, so model_agreement and model_settled gave no value there (415 CPU minutes, 65.5 minutes on 8 cores). | The settled readings had lengthened the model bench's locked run, and the machine ran the logic, flow, startup, tuning and system benches, whose runs are as long as then, 2.1 to 2.6 times slower than the run on commit 4dd9932, on whose run times the time-outs had been set. | Every bench's time-out is at least three times its slowest run in that run and the next: startup 20, pa 20, shutdown 35, trim 20, model 40, system 95, logic 25 and rest 50 minutes. In the run on commit 607b1b3 the model bench took 10.4 minutes at slow_cold and every row but pout and pae was met. |
| A drain step of 20 ps in the pa runs halved their time but moved slow_hot at 0.8 V and 1.85 GHz from 12.84 to 12.80 dBm and from 22.23 to 22.01% (240 ns runs). | The hv edges and the drain waveform need the 10 ps step. | The runs keep 10 ps. |

## Prescaler and logic

| Failure | Cause | Fix |
|---|---|---|
| The prescaler's operating point failed with NaN at slow_cold. | A running TSPC chain has nodes held only by leakage at DC. | PS_EN starts low, which drives every node, and rises at 0.5 ns in every bench. |
| Through d_cosim the logic ran at twice the clock rate. | An adc_bridge with in_low 0.4 and in_high 0.8 passes an unknown between them, which Icarus counts as a second rising edge. | in_low equals in_high on every bridge into d_cosim. |
| FAIL came one window late when PSCLK stopped partway through a window. | The frozen partial count was still compared. | A window counts only if the gate's echo has also fallen again before the count is read. |
| The co-simulation stopped with "timestep too small" at 0.7 us at slow_hot, on the supply of the bench's kit buffers. | Trapezoidal integration at a dac_bridge edge into a kit buffer. | The co-simulation deck ran with gear integration. With the 6-cycle start wait and a 0.78 us run, trapezoidal integration ran through at all four corners (system bench, 1.88 GHz, schematic), so gear was dropped. |
| A second transient in one ngspice session saw no logic. | d_cosim does not restart its Icarus process after a reset, and reports zero ports on the second run. | The system bench bisects in its own sessions and runs the co-simulation once in a session of its own. |
| The logic bench could not show lock on one channel (made-up typical parameter set, 1900.2 MHz), whose code ran free 58 Hz from the carrier. | The beat at that distance moves the phase by under 1 mrad in microseconds, so a steady phase proves nothing there. | Below about 4 kHz of distance the carrier's phase is stepped by 1 rad, and the output must return to its phase against the carrier. |
| The logic bench took 9.1 CPU minutes for its four parameter sets, about 15 us of CPU for each PSCLK edge of the model. | Every step of the model called helper functions and Icarus's math system functions ($floor, $isunknown, $sin), each of which costs more than the step's own arithmetic. | The step loop counts prescaler half periods as an integer, wraps the output phase with a cast, and integrates Adler's equation in 0.1 ns steps instead of 50 ps. The bench then took 3.3 CPU minutes (`python3 bench/logic.py`, fitted sets) with the same figures. |
| After RECAL the logic bench counted 2359 reference cycles instead of 1837. | The testbench left WARM high with an unsuitable stored code from the case before, and the logic samples WARM again on RECAL. | The testbench clears WARM and SHORT_WIN before RECAL, as the radio must when it wants a full search. |

## Flow

| Failure | Cause | Fix |
|---|---|---|
| A 100 um core would have been 87% full. | Synthesis gives about 8,900 um2 of cells. | 140 by 140 um core on the 0.48 by 0.42 um grid, about 50% full at the end. |
| The router's DRC report is empty for a clean layout, so nothing could be counted. | The report lists violations only. | The violation count is read from the route step's JSON metrics, and a missing file fails the script. |
