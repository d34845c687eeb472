# Output path studies

The output path in spice/ drives each switch gate resonantly. The final inverter of each pre-driver chain is coupled
to its switch gate through 12 pF, and a 5.5 nH coil (Q 15) ties each switch gate to a mid node that a diode bias
holds near the hv threshold, about 1.1 V. The switches are 700 um sg13_hv NMOS at L 0.45 um in 175 fingers of 4 um,
with a 400 um cross-coupled assisting pair. Each drain is fed from VDR through a 2 nH choke, and a lattice balun of
4.23 nH (Q 15) and 1.69 pF arms carries 50 ohm across the drains into the 50 ohm port.

## Design steps

The resonant drive was built in three steps, each run through the pa bench at slow_hot and fast_cold with 0.8 V and
at typical with 0.9 V, all at 1.91 GHz and -6 dBm, before the next. These are scratch runs in copies of the project
at commit 4d3cd58 with only the named changes (driver core extracted, other blocks schematic). The first cut's
figures at 0.8 V come from the whole CI run on commit 93cc92b.

| Step | slow_hot, 0.8 V | fast_cold, 0.8 V | typical, 0.9 V |
|---|---|---|---|
| first cut | 11.12 dBm, 14.49% | 15.02 dBm, 19.34% | |
| 1. 7.5 nH coils from the gates to a mid node with 10 pF, first cut's chain and sizes | 11.72 dBm, 17.77% | 15.04 dBm, 21.07% | 15.29 dBm, 25.25% |
| 2. 12 pF coupling, 40 um diode bias, 40/112 um final inverter, 7 nH | 8.12 dBm, 11.04% | 14.32 dBm, 21.44% | 13.76 dBm, 22.25% |
| 2. the same with a 10 um diode and the 80/224 um final inverter | 10.22 dBm, 14.54% | 14.67 dBm, 20.27% | 14.67 dBm, 23.54% |
| 3. 3 um diode, 700 um switches, 5.5 nH, 50 ohm lattice, 45/90 um NAND, 60/168 um final inverter | 12.00 dBm, 19.69% | 14.71 dBm, 21.00% | 15.16 dBm, 26.08% |

Step 1 reproduces the gain of the coil alone. In step 2 the coupling gave the gate its own DC level, but a level near
the hv threshold left too little gate peak at slow_hot (1.70 V), and the step lost output power there. Step 3 raised
the DC level to about 1.1 V and chose the switch width, the coil and the load together. The failures document gives
the points tried between them.

## Gate coil, switch width and load

`make pa-sweep JOBS=2` was run at commit f3f2e5a, with build/layout/antil_core.gds from `make layout`. Every point
is one run of the pa bench (`signoff sim signoff/antil.toml pa --corner CORNER --at vdr=0.8 --at fc=F --at
pin_dbm=-6 --samples 0 -j 1`), started from its own copy of the tracked sources in build/pa_sweep/ with one change
applied to the copy: the two gate coils in antil, the width of both switches in pa_stage (4 um fingers, assisting
pair unchanged) or the balun arms in output_network. For a load R across the drains each arm has the reactance
X = sqrt(50 R) at 1.88 GHz. The driver core is the extracted layout and every other block is a schematic, so all
figures below are from the extracted core with schematic output blocks.

One factor was changed at a time at slow_hot, 1.91 GHz, 0.8 V drain and -6 dBm available input, and the design
point was run once for all three sweeps. The two loads other than 50 ohm with the highest PAE at slow_hot (70 and
100 ohm) and the design point were then run at fast_cold, 0.8 V and 1.85 GHz. That is 13 runs of the pa bench, on
two cores in 8.5 minutes. None failed.

At slow_hot the best PAE is the 70 ohm load, 20.09% against 19.72% at the design point (0.37 points more), for
0.16 dB less output power. The best output power is the 800 um switch, 12.05 dBm against 12.00 dBm (0.05 dB more),
for 0.34 points less PAE. A 6.5 nH gate coil gives the same 12.00 dBm and 0.11 points more PAE. These gains are
small against the losses at the other end of each sweep: the 500 um switch costs 0.77 dB and the 35 ohm load 1.83
points of PAE. At
fast_cold the higher loads lose: 70 ohm gives 0.86 dB and 2.46 points less than the design point, and 100 ohm
1.93 dB and 5.48 points less. No point meets the pae limit of 25%, and no slow_hot point meets the pout limit of
13 dBm.

The loss figures show where the VDR power goes over the measured window. At the design point at slow_hot the
two switch channels take 21.3 mW of the 48.0 mW from VDR and the load 16.2 mW. The switches close with 1.44 V on
their drains (closing_v), so the stage is far from zero-voltage switching, and the worse gate stays above 0.7 V
for 263 degrees of each cycle. A higher load lowers the channel loss (14.2 mW at 100 ohm) and raises the closing
voltage and the drain peak. In the loss names, lp and ln are the tank coils and lgp and lgn the gate coils, and
loss_share_pct is the drain-side losses and the load as a share of the VDR power.

The tables are the output of `make pa-sweep` (build/pa_sweep.md), unchanged. The last table is from an .ac run of
output_network alone for each load, with typical capacitors, 50 ohm at the port and equal and opposite currents
driven into the two drains. Each drain's figure is its voltage under both drives, so it includes the coupling from
the other drain, and a negative real part (dn at 2 f0 with 100 ohm) is possible.

| Corner | fc (GHz) | Change | pout_dbm | pae_pct | p_vpd_mw | p_vdr_mw | gate_peak_v | gate_trough_v | conduction_deg | closing_v | vds_peak_v |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_hot | 1.91 | design point | 12 | 19.72 | 23.86 | 48.04 | 1.789 | 0.1834 | 263.1 | 1.437 | 1.544 |
| slow_hot | 1.91 | coil 4.5 nH | 11.86 | 18.97 | 24.34 | 48.05 | 1.776 | 0.2406 | 267.6 | 1.433 | 1.52 |
| slow_hot | 1.91 | coil 6.5 nH | 12 | 19.83 | 23.97 | 47.65 | 1.792 | 0.1793 | 261.7 | 1.436 | 1.552 |
| slow_hot | 1.91 | coil 7.5 nH | 11.95 | 19.63 | 24.31 | 47.14 | 1.792 | 0.203 | 262.9 | 1.435 | 1.548 |
| slow_hot | 1.91 | width 500 um | 11.23 | 18.02 | 22.33 | 42.73 | 1.928 | -0.03926 | 257.2 | 1.255 | 1.467 |
| slow_hot | 1.91 | width 600 um | 11.75 | 19.34 | 22.92 | 46 | 1.858 | 0.0512 | 259.3 | 1.361 | 1.521 |
| slow_hot | 1.91 | width 800 um | 12.05 | 19.38 | 24.78 | 49.57 | 1.72 | 0.3767 | 271.1 | 1.499 | 1.544 |
| slow_hot | 1.91 | load 35 ohm | 11.78 | 17.89 | 23.62 | 52.13 | 1.803 | 0.141 | 261.6 | 1.299 | 1.412 |
| slow_hot | 1.91 | load 70 ohm | 11.84 | 20.09 | 24.09 | 43.56 | 1.775 | 0.2281 | 264.3 | 1.569 | 1.672 |
| slow_hot | 1.91 | load 100 ohm | 11.34 | 19.03 | 24.31 | 38.81 | 1.762 | 0.2743 | 265.9 | 1.699 | 1.801 |
| fast_cold | 1.85 | design point | 14.7 | 20.83 | 64.02 | 65.77 | 2.337 | -0.1473 | 210.7 | 1.573 | 2.248 |
| fast_cold | 1.85 | load 70 ohm | 13.84 | 18.37 | 64.17 | 55.39 | 2.335 | -0.1363 | 210.4 | 1.593 | 2.362 |
| fast_cold | 1.85 | load 100 ohm | 12.77 | 15.35 | 64.34 | 46.67 | 2.332 | -0.1264 | 210.6 | 1.602 | 2.474 |

| Corner | fc (GHz) | Change | loss_switch_p_mw | loss_switch_n_mw | loss_assist_p_mw | loss_assist_n_mw | loss_lp_mw | loss_ln_mw | loss_lgp_mw | loss_lgn_mw | loss_choke_p_mw | loss_choke_n_mw | loss_balun_p_mw | loss_balun_n_mw | loss_load_mw | loss_sum_mw | loss_share_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_hot | 1.91 | design point | 9.826 | 11.49 | 1.156 | 1.966 | 0.587 | 0.5923 | 0.2862 | 0.3025 | 1.853 | 1.314 | 1.429 | 0.6215 | 16.15 | 45.81 | 95.36 |
| slow_hot | 1.91 | coil 4.5 nH | 10.14 | 11.79 | 1.188 | 1.985 | 0.587 | 0.5923 | 0.3195 | 0.3284 | 1.84 | 1.289 | 1.389 | 0.6096 | 15.62 | 45.85 | 95.43 |
| slow_hot | 1.91 | coil 6.5 nH | 9.632 | 11.31 | 1.147 | 1.944 | 0.587 | 0.5922 | 0.2393 | 0.2624 | 1.83 | 1.306 | 1.433 | 0.6173 | 16.18 | 45.4 | 95.29 |
| slow_hot | 1.91 | coil 7.5 nH | 9.524 | 11.22 | 1.157 | 1.913 | 0.587 | 0.5922 | 0.1949 | 0.2214 | 1.797 | 1.282 | 1.421 | 0.6063 | 15.97 | 44.89 | 95.23 |
| slow_hot | 1.91 | width 500 um | 9.192 | 10.68 | 1.227 | 1.979 | 0.587 | 0.5923 | 0.4282 | 0.4304 | 1.51 | 1.046 | 1.215 | 0.4948 | 13.47 | 40.81 | 95.51 |
| slow_hot | 1.91 | width 600 um | 9.489 | 11.11 | 1.183 | 1.992 | 0.587 | 0.5923 | 0.3618 | 0.3716 | 1.72 | 1.215 | 1.356 | 0.5743 | 15.25 | 43.89 | 95.4 |
| slow_hot | 1.91 | width 800 um | 10.41 | 12.05 | 1.154 | 1.934 | 0.587 | 0.5922 | 0.2082 | 0.2273 | 1.947 | 1.368 | 1.449 | 0.647 | 16.34 | 47.3 | 95.42 |
| slow_hot | 1.91 | load 35 ohm | 12.09 | 14.46 | 1.191 | 2.084 | 0.587 | 0.5922 | 0.3053 | 0.3198 | 1.908 | 1.152 | 1.534 | 0.6507 | 15.34 | 50.41 | 96.7 |
| slow_hot | 1.91 | load 70 ohm | 8.085 | 9.207 | 1.035 | 1.718 | 0.587 | 0.5923 | 0.268 | 0.2849 | 1.808 | 1.445 | 1.254 | 0.5769 | 15.65 | 40.78 | 93.6 |
| slow_hot | 1.91 | load 100 ohm | 6.734 | 7.441 | 0.8774 | 1.411 | 0.587 | 0.5923 | 0.2512 | 0.2673 | 1.784 | 1.555 | 1.036 | 0.5191 | 14.04 | 35.4 | 91.22 |
| fast_cold | 1.85 | design point | 6.121 | 5.404 | 2.873 | 3.857 | 0.6332 | 0.6453 | 0.977 | 1.029 | 3.822 | 2.795 | 2.408 | 1.322 | 30.52 | 59.12 | 89.9 |
| fast_cold | 1.85 | load 70 ohm | 4.622 | 4.126 | 2.257 | 2.916 | 0.6331 | 0.6453 | 0.9727 | 1.021 | 3.27 | 2.686 | 1.861 | 1.072 | 25.18 | 47.99 | 86.64 |
| fast_cold | 1.85 | load 100 ohm | 3.589 | 3.254 | 1.82 | 2.248 | 0.6285 | 0.6407 | 0.9669 | 1.009 | 2.922 | 2.598 | 1.405 | 0.8675 | 19.87 | 38.57 | 82.64 |

| Load across the drains | Arm L (nH) | Arm C (pF) | cap_cmim side (um) | Drain | f0 | 2 f0 | 3 f0 |
|---|---|---|---|---|---|---|---|
| 35 ohm | 3.54 | 2.02 | 36.7 | dp | 11.5 + j8.7 ohm | 7.1 - j42.3 ohm | 2.8 - j14.9 ohm |
| 35 ohm | 3.54 | 2.02 | 36.7 | dn | 10.5 + j8.1 ohm | 15.1 + j32.2 ohm | 23.9 + j26.2 ohm |
| 50 ohm | 4.23 | 1.69 | 33.6 | dp | 11.9 + j12.3 ohm | 13.2 - j71.6 ohm | 3.4 - j19.4 ohm |
| 50 ohm | 4.23 | 1.69 | 33.6 | dn | 11.2 + j11.6 ohm | 17.2 + j42.2 ohm | 28.5 + j27.6 ohm |
| 70 ohm | 5.01 | 1.43 | 30.9 | dp | 11.3 + j15.6 ohm | 40.0 - j147.0 ohm | 4.0 - j25.2 ohm |
| 70 ohm | 5.01 | 1.43 | 30.9 | dn | 10.8 + j15.0 ohm | 14.0 + j63.9 ohm | 33.3 + j29.1 ohm |
| 100 ohm | 5.99 | 1.2 | 28.3 | dp | 9.9 + j18.5 ohm | 666.5 - j196.9 ohm | 4.9 - j33.7 ohm |
| 100 ohm | 5.99 | 1.2 | 28.3 | dn | 9.6 + j17.9 ohm | -137.1 + j75.3 ohm | 39.1 + j31.1 ohm |

## Earlier output paths

The sections below describe output paths that spice/ held before the resonant gate drive, and were written at that
time. Their statements about what spice/ holds refer to that time.

These sections record the three design points that were taken through the pa bench on pout and pae, and the width
and load sweep of the last of them (`make pa-sweep`). None of them is the output path in the product. The third
point stopped transmitting at slow_hot once its coupled level shift had drifted (0.24 dBm after 93 ns in the pa
bench, and no output in the system bench at slow_hot), so spice/ holds the first cut's output path again: a
self-biased hv stage, an hv NAND gated by PA_EN and an 80/224 um final inverter into 440 um switches, a 400 um
assisting pair and a 3.2 nH, 1.82 pF lattice. Its figures are in the datasheet.

The third point is two pre-driver chains, the differential Class-E stage and the lattice balun. Each chain squares
one tank node in three lv stages, gates it with PA_EN in an lv NAND, shifts it to VPD in an hv inverter whose NMOS
and PMOS gates are AC coupled and biased near their thresholds, and drives one switch gate from a 90/180 um hv
inverter. The switches (600 um) and the cross-coupled assisting pair (450 um) are sg13_hv at L 0.45 um. A lattice
balun with 50 ohm arms carries the drains into 50 ohm, and a 2.6 nH choke feeds each drain from VDR. The figures
below come from the schematic, with the driver core's schematic, before the core was drawn. Unless a row says
otherwise they are from the pa bench (`signoff sim signoff/antil.toml pa --corner CORNER --at vdr=V --at fc=F
--samples 0 -j 1`) on the whole IP, locked at -6 dBm, with the 40 ns run the pa bench then had.

| Device | Size | Net |
|---|---|---|
| lv NAND | 16 + 16 um, both types | tap, PA_EN |
| lv drivers | 24/48 um, 72/144 um | into both coupling capacitors |
| level-shift coupling | 2.4 pF a gate, 2.1 kohm to its reference | |
| level shift | 250 um NMOS, 400 um PMOS (L 0.40 um) | shift |
| references | 60 um NMOS and 8 um PMOS diodes, 48 kohm each | bias_n, bias_p |
| final inverter | 90/180 um (PMOS L 0.40 um) | gp, gn |
| driven switches | 600 um | dp, dn |
| assisting pair | 450 um, 3.8 pF from the opposite drain, 1 kohm to the bias | dp, dn |
| assisting bias | 2.1 kohm from each switch gate, 4.2 kohm to VSS | bias |
| chokes | 2.6 nH, Q 15 | VDR to dp, dn |
| lattice | 4.23 nH (Q 15) and 1.69 pF arms | dp, dn to port |

### Performance

| Corner, drain supply | fc (GHz) | Pout (dBm) | PAE (%) | DC power (mW) | VDD, VPD, VDR (mW) | VDS, VDG peak (V) |
|---|---|---|---|---|---|---|
| typical, 0.8 V | 1.85 | 14.06 | 19.41 | 129.8 | 15.63, 48.48, 65.69 | 1.90, 2.17 |
| typical, 0.8 V | 1.91 | 13.97 | 18.60 | 132.9 | 15.85, 49.17, 67.87 | 1.89, 2.16 |
| slow_cold, 0.8 V | 1.85 | 13.59 | 15.41 | 146.8 | 12.18, 30.59, 104.1 | 1.98, 2.29 |
| slow_cold, 0.8 V | 1.91 | 12.76 | 11.39 | 163.6 | 12.33, 29.49, 121.7 | 1.95, 2.29 |
| slow_hot, 0.8 V | 1.85 | 9.28 | 5.09 | 161.4 | 11.92, 24.06, 125.4 | 1.65, 1.97 |
| slow_hot, 0.8 V | 1.91 | 7.84 | 3.37 | 173.0 | 12.07, 23.18, 137.8 | 1.58, 1.93 |
| fast_cold, 0.8 V | 1.85 | 14.57 | 18.08 | 157.1 | 19.70, 69.05, 68.31 | 2.04, 2.55 |
| fast_cold, 0.8 V | 1.91 | 14.54 | 17.64 | 159.9 | 20.13, 70.47, 69.32 | 2.01, 2.54 |
| typical, 0.9 V | 1.85 | 15.12 | 22.54 | 143.1 | 15.63, 48.61, 78.90 | 2.15, 2.25 |
| typical, 0.9 V | 1.91 | 15.06 | 21.77 | 146.1 | 15.85, 49.31, 80.96 | 2.14, 2.27 |
| fast_cold, 0.9 V | 1.85 | 15.65 | 21.34 | 171.0 | 19.70, 69.26, 82.07 | 2.31, 2.54 |
| fast_cold, 0.9 V | 1.91 | 15.63 | 20.89 | 173.8 | 20.13, 70.67, 82.99 | 2.28, 2.53 |

dc_power (typical, 0.9 V), stress_vds and stress_vdg (fast_cold, 0.9 V) are met. pout is met except at slow_hot and
at slow_cold with 1.91 GHz, and pae is met nowhere. At the slow corners the level shift holds the switch gates near
VPD for the first 30 ns after the operating point, so the 40 ns run measures drains still shorted through the
chokes (104 to 138 mW of VDR). The pa bench's slow_hot deck at 1.88 GHz, rerun by hand in ngspice with its transient extended to 80 ns, peaked at 12.2 dBm and 15.5% PAE over
40 to 48 ns and then fell to 2.2 dBm by 80 ns as the duty of the shift kept moving.

No waveform of this point is kept. The datasheet's waveform plot is of the first cut's output path in the product.

### Load and balun

The lattice arms have 50 ohm reactance at 1.88 GHz, so the two drains together see 50 ohm. With the chokes in
parallel, each drain sees about 15 + j12 ohm at the carrier. The harmonics see unequal loads, one drain capacitive
and the other inductive, as the plain lattice does. The impedances below are from an .ac run of output_network alone
with 50 ohm at the port, driven by equal and opposite currents at the two drains (typical capacitor corner,
`python3 bench/pa_sweep.py --impedance-only`).

| Drain | f0 | 2 f0 | 3 f0 |
|---|---|---|---|
| dp | 15.3 + j12.4 ohm | 8.7 - j45.5 ohm | 3.8 - j17.9 ohm |
| dn | 14.0 + j11.6 ohm | 23.1 + j36.2 ohm | 33.1 + j26.6 ohm |

### Zero-voltage switching

The balun's two tuning capacitors were swept in scratch runs of the output path alone at slow_hot and 0.8 V. The
project's predriver, pa_stage and output_network were driven from a 0.45 V sine a side around VDD through 20 ohm,
and figures were taken over 40 to 50 ns. The turn-on voltage is the drain voltage when the switch gate crosses
VPD/2. In these runs the chokes were still unequal (2.6 and 2.17 nH), except in the last row.

| Across the drains | At the port | Pout | Drain efficiency | Turn-on voltage |
|---|---|---|---|---|
| none | none | 12.04 dBm | 27.4% | 1.22 V |
| none | 0.6 pF | 11.53 dBm | 25.1% | 1.02 V |
| none | 1.35 pF | 10.54 dBm | 21.2% | 0.85 V |
| none | 2.4 pF | 8.86 dBm | 16.2% | 0.78 V |
| 0.6 pF | none | 12.03 dBm | 27.0% | 1.38 V |
| 1.35 pF | none | 11.50 dBm | 22.1% | 1.43 V |
| none | 1.35 pF, equal 2.6 nH chokes | 9.18 dBm | 21.4% | 0.35 V |

No setting brought the drain within 0.1 V of VSS at turn-on. A capacitor at the port lowers the turn-on voltage
only by detuning the lattice, and costs output power faster than it saves switching loss. The final design has no
tuning capacitor.

### Assisting pair

The assisting bias is 0.8 of the mean of the two switch gates. Over the last 10 ns of the 1.88 GHz runs it was
1.17 V at fast_cold with 0.8 V drain and 1.25 V at typical with 0.9 V, VDR + 0.37 V at most. At slow_hot it reached
1.47 V while the switch gates were held high. It follows the drive, so the pair has no bias and no loop gain when the switches are not driven. With a fixed bias halfway
from VDR to VDD and the tank stopped, the stage oscillated on its own at fast_cold in a scratch run (7.3 dBm out, 34 mW from
VDR). The peak drain-gate voltage over the four output devices is 2.54 V at fast_cold with 0.9 V drain and 2.75 V
VPD, against 3.3 V.

### Pre-driver

The coupled level shift has no DC path from its input, so its duty is set only by the balance of its two threshold
references. That balance acts exponentially. In scratch runs, 7 mV on the NMOS reference moved the output power by
about 4 dB, and the mean of each coupled gate settles through the 48 kohm references over tens of nanoseconds. With
PA_EN low, a DC level shift of PA_EN pulls both coupled gates to VSS, so the shift sits at VPD and the final
inverter holds the switch gate at VSS. With the tank stopped, the PMOS reference is the stronger one, and the shift
rests at VPD.

### Rest

The rest bench (`signoff sim signoff/antil.toml rest --corner fast_cold,slow_hot --samples 0`) reads the mean VDR
current over 15 to 30 ns of a transient, once in calibration state with PA_EN low and once with PA_EN high and
OSC_EN low. The limit of 1 mA is under 2% of the drain current while transmitting, and more than 200 times below the
short that the rest state prevents.

| Corner, 0.9 V drain | PA_EN low | Tank stopped | Switch gate peak, tank stopped |
|---|---|---|---|
| fast_cold | under 1 nA | 0.095 mA | 1.1 mV |
| slow_hot | under 1 nA | 0.037 mA | 0.7 mV |

The idle row of the tuning bench gives -124.1 dBm at typical, -128.1 dBm at slow_cold, -124.1 dBm at slow_hot and
-126.0 dBm at fast_cold.

### Width and load sweep

`make pa-sweep` writes variants of pa_stage (driven width) and output_network (lattice arms of sqrt(2R x 50) for R
a drain) into build/pa_sweep/ and runs the pa bench on each, picking the netlists through the pa_stage_netlist and
output_network_netlist entries of [vars], at 0.8 V drain and 1.88 GHz.

On the output path that stands (the first cut's, 440 um switches and a 400 um assisting pair), with the extracted
driver core, `make pa-sweep` and `python3 bench/pa_sweep.py --corner typical` gave the tables below. Output power
and PAE hardly move with the driven width or the load at slow_hot, where the self-biased hv chain limits the gate
drive. At typical a wider switch or a lower load buys up to 0.6 dB and 1 point of PAE, and 750 um puts the
drain-gate peak over 3.3 V already at 0.8 V.

| Corner | Driven width | Load a drain | Pout (dBm) | PAE (%) | DC power (mW) | VPD (mW) | VDR (mW) | VDS, VDG peak (V) |
|---|---|---|---|---|---|---|---|---|
| slow_hot | 450 um | 25 ohm | 10.92 | 16.22 | 74.7 | 30.27 | 37.52 | 1.86, 1.77 |
| slow_hot | 600 um | 25 ohm | 10.96 | 16.13 | 75.77 | 31.11 | 37.75 | 2.08, 2.03 |
| slow_hot | 750 um | 25 ohm | 10.81 | 15.56 | 75.79 | 31.56 | 37.33 | 2.26, 2.17 |
| slow_hot | 450 um | 19 ohm | 10.66 | 14.74 | 77.21 | 30.16 | 40.14 | 1.78, 1.72 |
| slow_hot | 600 um | 19 ohm | 10.74 | 14.79 | 78.54 | 31.02 | 40.61 | 2.01, 1.88 |
| slow_hot | 750 um | 19 ohm | 10.59 | 14.26 | 78.58 | 31.48 | 40.2 | 2.19, 2.07 |
| typical | 450 um | 25 ohm | 13.75 | 20.06 | 116.9 | 52.86 | 55.33 | 2.68, 2.88 |
| typical | 600 um | 25 ohm | 14.06 | 20.38 | 123.6 | 56.5 | 58.37 | 3.00, 3.21 |
| typical | 750 um | 25 ohm | 14.22 | 20.38 | 128.4 | 58.99 | 60.66 | 3.19, 3.42 |
| typical | 450 um | 19 ohm | 14.06 | 20.34 | 124 | 52.65 | 62.6 | 2.61, 2.81 |
| typical | 600 um | 19 ohm | 14.44 | 20.97 | 131.3 | 56.26 | 66.33 | 2.92, 3.13 |
| typical | 750 um | 19 ohm | 14.64 | 21.16 | 136.5 | 58.77 | 69.02 | 3.10, 3.33 |

The impedance that each drain of the first cut's network sees, from the .ac deck of the same script (network alone,
driven differentially, typical capacitors):

| Drain | f0 | 2 f0 | 3 f0 |
|---|---|---|---|
| dp | 13.9 + j7.1 ohm | 13.4 - j65.5 ohm | 3.3 - j17.0 ohm |
| dn | 10.9 + j9.1 ohm | 12.6 + j41.1 ohm | 23.2 + j26.6 ohm |

The harmonic loads differ between the drains and the 3 f0 load of dp is nearly a short, the likely reason that no Class-E
waveform forms. The tables below were made while spice/ held the third point.

| Driven width | Load a drain | Pout (dBm) | PAE (%) | DC power (mW) | VPD (mW) | VDR (mW) | VDS, VDG peak (V) |
|---|---|---|---|---|---|---|---|
| 450 um | 25 ohm | 9.76 | 6.64 | 138.7 | 23.55 | 103.1 | 1.64, 1.96 |
| 600 um | 25 ohm | 8.49 | 4.07 | 167.4 | 23.65 | 131.7 | 1.60, 1.94 |
| 750 um | 25 ohm | 7.06 | 2.47 | 195.5 | 23.65 | 159.8 | 1.52, 1.88 |
| 450 um | 19 ohm | 9.74 | 6.46 | 142.0 | 23.53 | 106.5 | 1.52, 1.85 |
| 600 um | 19 ohm | 8.64 | 4.15 | 170.1 | 23.64 | 134.5 | 1.52, 1.84 |
| 750 um | 19 ohm | 7.34 | 2.62 | 197.8 | 23.65 | 162.1 | 1.45, 1.80 |

At slow_hot every point is dominated by the switch gates held near VPD early in the run. The VDR power grows with
the driven width because a wider switch shorts the drains harder, and the load barely matters. The same sweep at
typical (`python3 bench/pa_sweep.py --corner typical`), where the level shift settles within the run, shows the
trend of the stage itself.

| Driven width | Load a drain | Pout (dBm) | PAE (%) | DC power (mW) | VPD (mW) | VDR (mW) | VDS, VDG peak (V) |
|---|---|---|---|---|---|---|---|
| 450 um | 25 ohm | 13.74 | 18.87 | 124.0 | 45.30 | 62.93 | 1.85, 2.25 |
| 600 um | 25 ohm | 14.02 | 19.00 | 131.6 | 48.74 | 67.05 | 1.89, 2.16 |
| 750 um | 25 ohm | 14.17 | 18.78 | 137.9 | 50.91 | 71.16 | 1.93, 2.18 |
| 450 um | 19 ohm | 14.04 | 19.03 | 131.7 | 45.08 | 70.91 | 1.76, 2.22 |
| 600 um | 19 ohm | 14.39 | 19.48 | 139.9 | 48.53 | 75.60 | 1.80, 2.14 |
| 750 um | 19 ohm | 14.59 | 19.47 | 146.5 | 50.74 | 79.98 | 1.83, 2.09 |

At typical the PAE stays within 18.8 to 19.5% over the whole grid. A wider switch or a lower load adds output
power only in step with VDR and VPD power, as the scratch studies found.