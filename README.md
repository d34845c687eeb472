# ANTIL

ANTIL is a 1.85 to 1.91 GHz differential Class-E power amplifier on IHP SG13G2, the constant-envelope transmit
driver of a PCS-1900 GSM handset radio. Its driver is an injection-locked LC oscillator, locked by the transceiver's
carrier at -6 dBm from 50 ohm. At power-up a small calibration logic counts the free-running oscillator through a
divide-by-16 prescaler against the 26 MHz reference and binary-searches a 6-bit capacitor bank, so that the
free-running frequency lands inside the lock range of the carrier in TARGET. A tapered pre-driver squares the tank
swing and drives each switch gate through a coupling capacitor, while a coil from the gate to a biased mid node
resonates the gate's capacitance. A differential pair of sg13_hv switches with a cross-coupled assisting pair feeds
a lumped hybrid balun, which delivers the output into 50 ohm.

```
          IBIAS   B[5:0] OSC_EN INJ_EN           PA_EN                                      VDR
            |       |      |      |                |                                         |
RFIN -50R-> antil_core -- tp/tn --> predriver x2 --drive--> gate_bias --gp/gn--> pa_stage --dp/dn--> output_network --> OUT (50R)
            | tank coils, Q 12        | tap (tp side)       | gate coils to gate_mid, Q 15
           VDD                        v
                                  prescaler (/16, PS_EN) --PSCLK--> antil_cal (26 MHz CLK_REF, TARGET, WARM, STORED)
```

## Results

The figures come from one whole `.ci/run` on commit 607b1b3 in a fresh clone. The driver core is simulated from its
extracted layout and the other blocks from their schematics, so every transistor row below is on the extracted core,
and every supply reaches the IP through a package model. The model row compares the real-number model with those
transistors, and the logic rows come from Icarus and the routed logic. Typical is tt, 1.2 V, 27 C, 2.5 V
pre-driver, 0.8 V drain and -6 dBm. The worst case is the worst over the corners, band edges and mismatch samples
that the row names, and the datasheet gives every corner.

| Row | Specification | Typical | Worst case | Status |
|---|---|---|---|---|
| Output power | at least 13 dBm | 14.33 dBm | 12.75 dBm, slow_hot, 1.91 GHz | unmet, pending |
| PAE | at least 25% | 23.69% | 19.27%, fast_cold, 1.91 GHz | unmet, pending |
| DC power at 0.9 V drain | at most 150 mW at typical | 128.8 mW | | met |
| Peak drain-source, drain-gate at 0.9 V | at most 3.3 V at fast_cold | | 2.54 V, 3.05 V | met |
| Peak drain-source, drain-gate after a reset or OSC_EN falling while transmitting, at 0.9 V (project rows) | at most 3.3 V at fast_cold | | 2.34 V, 2.61 V | met |
| Peak gate-source of the output devices at 0.9 V (project row) | at most 3.3 V at fast_cold | | 2.71 V | met |
| Lock range, proven lower bound | at least 60 MHz | 68.72 MHz | 68.72 MHz | met |
| Lock range at -12 dBm, proven lower bound | stretch, at least 30 MHz | 38.16 MHz | 38.16 MHz | met |
| Free-running frequency, whole bank in | at most 1.81 GHz | 1.673 GHz | 1.753 GHz, fast_cold, 8 samples | met |
| Free-running frequency, bank out | at least 1.95 GHz | 2.133 GHz | 2.058 GHz, slow_hot, 8 samples | met |
| Idle output | at most -30 dBm | -50.5 dBm | -49.7 dBm, fast_cold | met |
| Centre error | at most 12 MHz at slow_cold | | 6.58 MHz, worst of 8 samples, 6.37 MHz nominal | met |
| Start-up from the bias point with OSC_EN already high | at most 200 ns at slow_cold | | 14.56 ns | met |
| Whole IP locks after calibration | locked | locked | locked at every corner | met |
| Model against transistors, output power at 0.8, 0.85 and 0.9 V drain | within 1 dB | 0.005 dB | 0.007 dB, slow_hot | met |
| Output settled where it is read, change over 40 ns (project rows) | at most 0.05 dB | 0.012 dB | 0.031 dB, model bench, slow_hot | met |
| Logic bench failures around the model | none | | 0 over four parameter sets | met |
| Unknown outputs after reset | none | 0 | | met |
| Routed logic, worst setup and hold slack, 5% derate | at least 0 ns | | 3.15 ns, 0.103 ns | met |
| Routed logic, routing and design-rule violations | none | | 0 | met |
| lv device stress, every lv device of the IP (project row) | at most 1.5 V at fast_cold | | 1.494 V in calibration, 1.401 V locked | met |
| Supply ripple at f0 (project row) | at most 5% of each rail | 1.56% | 1.98%, fast_cold, 1.85 GHz | met |
| Activity detector margin while locked (project row) | at least 0.2 V | 0.53 V | 0.47 V, slow_hot | met |
| Off: VDD, VPD, VDR current (project rows) | at most 200, 20, 20 uA | | 24.8 uA, under 1 nA, under 1 nA, fast_cold | met |
| Calibration: VDR current (project row) | at most 20 uA | | under 1 nA | met |
| Dead driver: gates at VSS, then VDR current (project rows) | at most 100 ns, 1 mA | | 21.9 ns, 5.8 uA | met |
| VDD absent: gates at VSS, then VDR and VPD current (project rows) | at most 100 ns, 1 mA, 100 uA | | 10.3 ns, 2.9 uA, 29.7 uA | met |
| VPD absent: VDR current (project row) | at most 1 mA | | under 10 nA | met |
| Drain current at rest (project row) | at most 1 mA | | 5.8 uA, slow_hot, OSC_EN falling with PA_EN high | met |

The lock range is the sum of the two edges that one locked run a side proves, each less the detector's bound, so
it shows where the runs were placed (36 MHz a side, 20.7 MHz at -12 dBm) and not the edge of lock. `make
lock-edges` brackets the edges themselves within 1 MHz, 76 to 81 MHz in all at -6 dBm and 43 to 50 MHz at -12 dBm
(doc/lock_edges.md, run on commit b600388, schematic with the driver core extracted). The output path in the
product drives the switch gates resonantly, the fourth recorded attempt on output power and PAE. Read once the
output has settled, it meets pae at slow_cold, but pout at slow_hot and pae at slow_hot, typical and fast_cold
stay open, with the analysis in doc/failures.md and
doc/pa_sweep.md. The supply-state rows
are the project's own (the specification has none): the IP is safe to power in any order, with every enable low,
with a dead driver and with VDD or VPD absent, and a reset or OSC_EN falling while transmitting turns the output
pair off inside its stress limits. signoff/pending lists each open item. The datasheet
(doc/datasheet.md) gives every row at every corner with its margin, the integration data, the real-number model
and the operating sequence.

## Set-up and tests

    python3 -m pip install pytest numpy matplotlib
    make test

`make` compiles the calibration logic for co-simulation, checks that Yosys maps it, compiles the real-number model,
and draws the driver core from layout/antil_core.tcl in Magic into build/layout. `make test` builds the same and
runs the unit tests of the measurements, the bench code, the plot generators and the model, and the unit bench of
the logic in Icarus. The logic bench around the model (bench/logic.py) reads the fitted parameters in
model/parameters, which `make model-parameters SIGNOFF_OUT=build/signoff` copies from a sign-off run of the model
bench, with a lock exponent for each corner fitted from the lock edges in doc/lock_edges.csv.

`make signoff` runs every configuration in signoff/. CI runs `.ci/run`, which installs what it uses, builds, runs
`make test`, then `signoff run` on each configuration, and prints signoff/pending. Longer work stays outside CI:
`make flow` runs the logic through OpenROAD-flow-scripts on its own, `make pa-sweep` sweeps the gate coil, the switch
width and the load of the output stage one at a time, and `make crossings` runs each block's shortest bench at the
crossings of the specification's ranges.
`make pins` measures the loads and drives at the pins of antil (RFIN, the logic inputs, PSCLK and IBIAS) at
typical and slow_hot, or at the corners listed in PINS_CORNERS, and writes them into doc/pins.md. `make lock-edges`
brackets each edge of the lock range within 1 MHz at every corner at -6 and -12 dBm (about 25 minutes on 8 cores)
and writes doc/lock_edges.md and doc/lock_edges.csv, which `make model-parameters` reads.

The datasheet's generated files come from finished runs. `make flow-plot` draws the routed logic from the flow's
final GDS into doc/plots/antil_cal_routed.png. `make datasheet-files SIGNOFF_OUT=build/signoff RUN="..."` reads the
sign-off output of every configuration and rewrites the datasheet's table of rows, each row at every corner, point
and sample with its margin and the run named in RUN. It also draws the plots of lock range against input power, of
the model bench's tuning tables and of output power and PAE against drain supply. A missing figure is listed as
missing, and a missing or garbled input stops the target. doc/plots/plot_pa_waveforms.py draws the drain and gate
waveforms from two pa runs.

One bench at one corner and point, while designing:

    signoff sim signoff/antil.toml pa --corner slow_hot --at vdr=0.8 --at fc=1.85e9 --samples 0 -j 1

Give one `--at` for each name, because commas inside one `--at` make a sweep of that name.

## Tools

The project needs ngspice 45 with its d_cosim bridge to Icarus Verilog, Icarus Verilog, Yosys with read_slang,
Magic and Netgen, KLayout's Python module in $PYTHON_EXE, OpenROAD-flow-scripts with the ihp-sg13g2 platform, the
IHP SG13G2 kit under $PDK_ROOT, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command. The
last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, and antil.sp, the top level that the benches include |
| rtl/ | antil_cal.sv and its co-simulation wrapper |
| model/ | antil_model.sv, the real-number model, and the fitted parameters of each corner in parameters/ |
| bench/ | ngspice decks and command benches, one for each transistor row |
| measure/ | fundamental power, frequency, lock detection, the model's fit and raw-file reading |
| flow/ | ORFS configuration, SDC and the flow script of the calibration logic |
| layout/ | the Magic script of the driver core |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | unit tests, the unit bench of the logic, test cases and the planted faults |
| doc/ | datasheet, design review, failures, bench times, output path studies, corner crossings, plots and their generators |
