# ANTIL

ANTIL is a 1.85 to 1.91 GHz differential Class-E power amplifier on IHP SG13G2, the constant-envelope transmit
driver of a PCS-1900 GSM handset radio. Its driver is an injection-locked LC oscillator, locked by the transceiver's
carrier at -6 dBm from 50 ohm. At power-up a small calibration logic counts the free-running oscillator through a
divide-by-16 prescaler against the 26 MHz reference and binary-searches a 6-bit capacitor bank, so that the
free-running frequency lands inside the lock range of the carrier in TARGET. A tapered pre-driver squares the tank
swing onto a differential pair of sg13_hv switches with a cross-coupled assisting pair, and a lumped hybrid balun
delivers the output into 50 ohm.

```
          IBIAS   B[5:0] OSC_EN INJ_EN           PA_EN               VDR
            |       |      |      |                |                  |
RFIN -50R-> antil_core -- tp/tn --> predriver x2 --gp/gn--> pa_stage --dp/dn--> output_network --> OUT (50R)
            | tank coils, Q 12        | tap (tp side)
           VDD                        v
                                  prescaler (/16, PS_EN) --PSCLK--> antil_cal (26 MHz CLK_REF, TARGET, WARM, STORED)
```

## Results

The figures are from the schematic at the typical corner (tt, 1.2 V, 27 C, 2.5 V pre-driver, 0.8 V drain, -6 dBm
at 1.88 GHz) except where a row names another corner. Each comes from `signoff sim signoff/antil.toml BENCH`
with the corner and point given. No block is drawn yet, so no figure comes from an extracted layout.

| Row | Specification | First cut | Run |
|---|---|---|---|
| Output power | at least 13 dBm | 14.09 dBm | pa, typical, 1.88 GHz |
| PAE | at least 25% | 20.3% (unmet) | pa, typical, 1.88 GHz |
| DC power at 0.9 V drain | at most 150 mW | 139.1 mW | pa, typical, 0.9 V, 1.88 GHz |
| Lock range | at least 60 MHz | 77.9 MHz | lock, typical, -6 dBm |
| Free-running frequency, whole bank in | at most 1.81 GHz | 1.644 GHz | tuning, typical, nominal sample |
| Free-running frequency, bank out | at least 1.95 GHz | 2.108 GHz | tuning, typical, nominal sample |
| Centre error | at most 12 MHz | 9.5 MHz, worst of 8 samples | trim, slow_cold |
| Start-up | at most 200 ns | 17.2 ns | startup, slow_cold |
| Idle output | at most -30 dBm | -53.9 dBm | tuning, typical |
| Whole IP locks after calibration | locked | locked, DONE at 0.70 us | system, typical, 1.88 GHz |

Every row at every corner is run by CI. Rows that are not met yet stand in signoff/pending with their reason, and
the datasheet lists the figures at every corner.

## Set-up and tests

    python3 -m pip install pytest numpy
    make test

`make` compiles the calibration logic for co-simulation, checks that Yosys maps it, and draws the driver core from
layout/antil_core.tcl in Magic into build/layout. `make test` builds the same and runs the unit tests of the
measurements and the bench code, and the logic bench in Icarus.

`make signoff` runs every configuration in signoff/. CI runs `.ci/run`, which installs what it uses, builds, runs
`make test`, then `signoff run` on each configuration, and prints signoff/pending. Longer work stays outside CI:
`make flow` runs the logic through OpenROAD-flow-scripts on its own, `make pa-sweep` sweeps the output stage's width
and load, and `make crossings` runs each block's shortest bench at the crossings of the specification's ranges.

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
| bench/ | ngspice decks and command benches, one for each transistor row |
| measure/ | fundamental power, frequency, lock detection and raw-file reading |
| flow/ | ORFS configuration, SDC and the flow script of the calibration logic |
| layout/ | the Magic script of the driver core |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | unit tests, the logic bench, test cases and the planted faults |
| doc/ | datasheet, design review, failures and bench times |
