# Benches

Every transistor row has a bench in bench/. Every bench that includes the driver core simulates its extraction
from the drawn layout; the other blocks are schematics. Decks are plain ngspice decks; command benches are Python scripts that
write their own decks into the run folder, call ngspice once or several times and print the figures. Each bench
includes the blocks through the netlist that signoff supplies and the top level spice/antil.sp.

| Bench | Kind | Rows | What it runs |
|---|---|---|---|
| tuning | deck and post script | tuning_low, tuning_high, idle, lv_stress_tuning | whole IP in calibration state, codes 0 and 63, 20 ns each |
| startup | deck and post script | startup | driver, pre-driver and their loads from the bias point with OSC_EN already high, a seeded white tank current sized from .noise, 120 ns; also the swing of the first lv stage and of the self-biased hv stage |
| pa | command | pout, pae, pae_stretch, stress_vds, stress_vdg, dc_power, ripple, ripple_full_drain, detector_margin, gate_stress, pa_settled, pa_settled_full_drain | code search for fc (codes 0 and 63, then the two codes around the interpolated one until two adjacent codes enclose fc), then one run locked with the output enabled, 160 ns at the slow process and 120 ns otherwise |
| lock | command | lock_range, lock_range_stretch, lv_stress_lock | code search, then one run a side at 36 MHz from the free-running frequency (20.7 MHz at -12 dBm), stepping 3 MHz inwards only when a run slips, 90 ns each |
| rest | command | rest_current, off_vdd, off_vpd, off_vdr, off_gate, calibration_vdr, dead_gate, dead_vdr, vdd_absent_gate, vdd_absent_gate_level, vdd_absent_vdr, vdd_absent_vpd, vpd_absent_vdr | whole IP at 0.9 V drain with every supply through the package model and the pins through 1 kohm, one transient a state: off (30 ns), calibration (30 ns), IBIAS absent with PA_EN high, OSC_EN falling at 25 ns with PA_EN high, VDD falling over 10 ns from 25 ns while transmitting (145 to 155 ns each), VPD absent (30 ns), and VDD swept from 0 to 0.7 V by .dc with VPD and VDR up, then 30 ns at the sweep's worst point |
| shutdown | command | shutdown_vds, shutdown_vdg, shutdown_settled | code search as in the pa bench, then two locked runs with every logic pin from a kit buffer: a reset (the bank, OSC_EN, INJ_EN and PA_EN fall together) and OSC_EN falling alone, each at the pa bench's settled time after the enables rise (120 ns at fast_cold), watched for 60 ns after the edge |
| core_tank | deck | core_f_high (configuration antil_core) | the extracted core alone with its coils and both pre-driver chains as load, code 0 |
| trim | command | centre_error, failed_channels | code 0, each bit alone and codes 63, 15, 21, 31 and 42 in one ngspice session of 16 ns each, every code after its own operating point, then the logic's full-window search over the 301 channels in Icarus on the summed table |
| model | command | model_agreement, model_settled | code 0, each bit alone and codes 63, 21 and 42 in one ngspice session of 16 ns each, then the code nearest the carrier in the summed table alone (its neighbour on the other side of the carrier when it runs within 3 MHz of it), then one locked run with the output enabled in which the drain supply steps from 0.8 to 0.85 and 0.9 V once the output has settled and the carrier then steps by 15 MHz (320 ns at the slow process, 280 ns otherwise), then the calibration logic around the fitted real-number model in Icarus at each of the three drain supplies |
| system | command | function_typical, function | bisection of the stored code in free-running runs, then one co-simulation of the logic through d_cosim from a warm start on the short window to lock, 0.78 us |
| logic | command | logic_bench, logic_reset | the logic around the real-number model in Icarus, once for each corner's parameter set: the full-window search on every channel with lock after DONE, warm starts on the short and the full window, RECAL, PSCLK stuck low and high, carriers beyond both ends of the tuning range, and the reset case at typical |
| flow | command | logic_setup_slack, logic_hold_slack, logic_violations | ORFS on ihp-sg13g2, then OpenSTA at the slow and fast library corners with 5% derate |

The rest bench's currents are the means over the last 20 ns of each run, and a switch gate counts as off at 0.1 V.
The settling time of the gates runs from the event (IBIAS absent from the start, OSC_EN falling, or VDD falling
through 0.7 V) to the last time either gate is above 0.1 V, and each run lasts 100 ns and the 20 ns of averaging
beyond its event. The bench starts the tank with the same 20 mV kick as every other bench, so with IBIAS absent
the tank rings for a few nanoseconds, the detector enables the output stage briefly, and the case shows it
released. It integrates with Gear's method and a 50 ps step limit, because the trapezoidal rule stalled on a drain
node while that ring switched one side of the output stage. The pa bench prints each rail's ripple at f0 as the
fundamental of the chip-side rail over its mean, and the detector's margin as the least distance of its sense
node below VDD/2 while locked; the lock bench prints the same margin over its locked runs.

The output stage's bias nodes start from VSS when the detector first enables it. The step of the couplings lands
the gate coils' mid node near its bias, and the rest of the way it charges through its diode, slowest at the slow
process. The pa bench therefore reads its figures at the end of a locked run of 160 ns at the slow process and
120 ns otherwise, and prints settle_db, how far the output power over the last 40 carrier cycles lies from that
over the 40 cycles ending 40 ns earlier. pa_settled and pa_settled_full_drain hold it within 0.05 dB at every pa
point, and model_settled does the same for each drain segment of the model bench.

Over the last 10 ns of its locked run the pa bench also prints the switch gates' lowest and highest level, the
part of the cycle either switch gate spends above 0.7 V (conduction_deg), and the mean drain voltage at the gate's
rising crossings of 0.7 V (closing_v), each the worse of the two sides. gate_stress takes the largest gate-source
voltage of the four output devices over the whole run. Where the drain power goes is printed as loss_ figures in mW:
each output device's channel current (the kit device's saved ids) times its drain-source voltage, each coil's
current squared times its loss resistance (the tank coils lp and ln and the gate coils lgp and lgn too, though VDR feeds none of them),
and the power of every frequency into the 50 ohm load. loss_sum_mw adds the output devices, the chokes, the balun's
coils and the load, and loss_share_pct gives that sum as a share of VDR's power. The rest goes to the devices'
junction and overlap currents, the assisting bias and the package, which are not read one by one.

The shutdown bench holds the stress limits through the exits from transmission. Its figures are the largest
drain-source and drain-gate voltage of the switches and the assisting pair from the falling edge to the end of each
run, the worse of the two cases. The edge comes only once the output has settled, which shutdown_settled holds:
the output power over the 40 carrier cycles before the edge may differ from that over the 40 cycles ending 40 ns
earlier by at most 0.05 dB. The bench also prints when both switch gates stay under 0.1 V, and fails when either
is still above it at the end of the run. The logic holds its outputs low for two reference cycles (77 ns) after a
reset, so 60 ns of watching stays inside the reset. It runs at one band edge, because the exit follows the enables
and the output stage's bias nodes and not the carrier.

The output stage turns on 2 to 4 ns into every transmitting run, and at fast_cold a 10 ps step stalled there on a
drain node. The pa, lock and shutdown runs therefore carry a source with a corner every 5 ps from 2 to 4 ns, so that
ngspice steps no wider through the turn-on, and the rest of the run keeps 10 ps. A run whose ngspice still stops
with a time step too small runs once more with a 5 ps step limit. This applies to the
pa, lock and shutdown runs and to each case of the rest bench, and the bench prints that it happened.

The system bench is a command bench rather than a deck because d_cosim does not start its Icarus process again
after a reset, so a second transient in the same ngspice session sees no logic.

The trim bench does not simulate every code. The bits add as capacitance, so each code's 1/f^2 is that of code 0
plus the steps of its bits, each taken from a run with that bit alone. The whole bank reads about 1% more than
this sum on the transistors, so the sum carries a curvature term that makes it meet the run at code 63. Codes 15,
21, 31 and 42 are simulated as checks, and their largest deviation from the summed table is printed
(sum_deviation_mhz) and added to the worst channel's error to give centre_error_mhz. Code stepping inside one
transient does not serve, because each bit's bias node settles through 50 kohm into its units (about 68 ns for
bit 5). Channels on which the logic raised FAIL are counted in failed_channels, and their error is still
included in the centre error.

The model bench fits the parameters of the real-number model at each corner and compares the model's output
power with the transistors'. The tuning parameters come from the same summed table as in the trim bench, fitted
at code 63 and checked at codes 21 and 42. The locked run is cut into four segments, and each segment must prove
lock on its own windows, so a segment that slips gives no figure and the bench fails. The first segment starts
the IP and ends at the settled time of the pa bench (160 ns at the slow process, 120 ns otherwise). The output
amplitude settles within 4 ns of a drain step, so the two drain steps wait 5 ns, and each drain segment then lasts
long enough for the settling check's two windows. After the carrier step the tank phase settles with a time
constant of about 5 ns, so that segment waits 15 ns and its phase is read over the last lock window only. Each
segment proves lock over as many 8-cycle windows as the distance between the free-running frequency and the carrier
asks for, from three to sixteen. These lengths were set from the window-by-window output amplitude and tank phase
of the model bench at typical and slow_hot (extracted driver core, other blocks schematic). A code running within
3 MHz of the carrier would need the most windows, and within 0.075 MHz no run could tell lock from free running, so
its neighbour on the other side of the carrier is used instead. The locked run is then about 400 ns at the slow
process and 320 ns otherwise.

The output peak is fitted as a line in the drain supply through the 0.8 and 0.9 V points, and the model is
judged at 0.8, 0.85 and 0.9 V. The one-sided lock range is solved from the change of the tank phase against RFIN when the
carrier steps from fc to fc + 15 MHz at 0.9 V, with the free-running frequency of the chosen code in calibration
state. On the transistors the phase falls when the carrier rises (by 0.47 to 0.49 rad over the four
corners), which is the sign of Adler's equation with the phase taken as the tank's less the carrier's. The
free-running frequency of the locked IP differs from the calibration state's, because the output stage is on and
the prescaler off, but 1 MHz of error moves the fitted range by about 1%. The bench writes
antil_model_parameters.svh, model_curves.csv and tuning_table.csv into its run folder. The Icarus bench
calibrates with the full window at the carrier from a 26 MHz reference, enables the output at one drain supply,
and fails when the phase of OUT against the carrier moves by more than 0.01 rad over 200 ns after 300 ns of
settling. It runs once at each drain supply of the locked run, and model_agreement takes the largest difference
from that segment's output power. model/parameters holds a copy of each corner's fit for the logic bench, because benches
share no results at run time, and the model bench prints how far that copy lies from its own fit.

Lock is shown only on a live tank. A free-running frequency needs a differential tank amplitude of at least 0.3 V
in both halves of its window, with the second half holding 90% of the first. A locked run needs the tank's
fundamental at 0.3 V or more in every 8-cycle window, and its phase limit (0.35 rad at most) is cut until the
detector's bound, the limit over 2 pi times the observed span, is under a third of the distance between the
free-running frequency and the carrier. The lock bench prints each side's edge as its detuning less that bound, so
the printed range is a proven lower bound. The system bench also needs at least 0 dBm at OUT.

The co-simulation of the system bench ends 80 ns after INJ_EN rises (about 0.70 us), and lock is judged from
0.725 us. It prints the output power at OUT over that span as pout_dbm, which no row judges.

The logic bench compiles its testbench once for each parameter set in model/parameters, which must hold exactly the
typical, slow_cold, slow_hot and fast_cold sets, and every set prints a closing line that the bench must read.
Channel targets are round(fc x 256 / (16 x 26 MHz)) and the drain supply is 0.8 V. Lock is read from the model's
output phase. After DONE the phase must settle (under 0.1 mrad of movement in 5 ns, within 600 ns) and then hold
within 1 mrad over a span in which the beat at the distance between the final code's free-running frequency and the
carrier would move it ten times as far, and at least 20 ns. Where that span would exceed 400 ns (a free-running
frequency within about 4 kHz of the carrier) the carrier's phase is stepped by 1 rad instead, and the output must
return within 1 mrad of its phase against the carrier, which a free-running output cannot do. The carriers beyond
the tuning range lie 12 counts above code 0 and below code 63, because the recount raises FAIL only from 9 counts
and a carrier nearer an end code is served by it.

## Times

whole CI: 372 CPU minutes, 59 minutes wall on 8 cores

That line is the user plus system time of one whole `.ci/run` on commit 607b1b3 in a fresh clone with an empty
HOME, measured with `/usr/bin/time` (22178 s user, 148 s system, 58 min 47 s wall), with nothing else simulating on
the machine. It is well over the plan's budget of about 180 CPU minutes and never more than 200, and signoff/pending
holds that as the project row ci-time. Most of the excess is the machine: against the run on commit 4dd9932, which took
143 CPU minutes, the logic and flow benches, whose inputs have not changed, ran 2.4 and 2.1 times slower (7.1
against 2.9 minutes, 3.3 against 1.6), and the startup, tuning and system benches, whose runs are as long as then,
2.5, 2.6 and 2.4 times slower (5.4 against 2.2, 33.2 against 12.9, 92.3 against 38.6). Scaled by 2.5, the
run on commit 607b1b3 would take about 150 CPU minutes at that run's speed; this is an estimate by scaling, not a
measurement. The rest of the growth since the run on commit 4dd9932 is the longer settled pa and
model runs and the shutdown bench. On a 2-core machine as slow as this one the run would take about 190 minutes of
wall time, over CI's 120; at the speed of the run on commit 4dd9932, about 75 minutes. A second whole run, on commit
ef91551, which changed only documents and the rest bench's time-out, took 405 CPU minutes (24132 s user, 170 s
system, 62 min 26 s wall) on the same machine and printed the same figure for every row.

The table gives the wall time of each bench's runs in the run on commit 607b1b3, from the first to the last file
written in each run folder. Every run uses one ngspice thread, so a run's wall time is at least its CPU time. The
[[bench]] minutes in signoff/antil.toml are the time-outs of one run, each at least three times the slowest run here,
in the run before it on commit bd2d6ab and in the run after it on commit ef91551 (same benches, same machine; the
slowest were model 13.2, system 31.4 and rest 16.3 minutes), because a 2-core machine or a loaded one runs
slower.

| Bench | Runs | Sum of run times | Slowest run |
|---|---|---|---|
| system | 4 | 92.3 min | 29.6 min, fast_cold |
| pa | 12 | 53.4 min | 5.7 min, slow_cold at 1.91 GHz |
| lock | 8 | 46.8 min | 6.4 min, fast_cold at -6 dBm |
| trim | 8 samples and the nominal die | 40.4 min | 4.8 min, slow_cold sample 7 |
| model | 4 | 40.1 min | 10.4 min, slow_cold (13.2 min in the run on commit bd2d6ab) |
| tuning | 36 | 33.2 min | 1.2 min, fast_cold sample 5 |
| rest | 2 | 22.9 min | 15.4 min, fast_cold, 10.8 min of it the VDD-falling case |
| shutdown | 1, two cases | 9.5 min | 10.2 min in the run on commit bd2d6ab |
| logic | 1, four parameter sets in sequence | 7.1 min | |
| logic compare fault, logic | 1, four parameter sets in sequence | 6.3 min | |
| startup | 1 | 5.4 min | slow_cold |
| bank bit 4 fault, trim | the nominal die | 4.8 min | |
| tail ratio fault, startup | 1 | 3.5 min | slow_cold |
| flow | 1 | 3.3 min, up to 4 threads | |
| antil_core configuration | DRC, LVS, extraction and core_tank | about 0.7 min | |

The pa runs read the output at 160 ns after the enables rise at the slow process and 120 ns otherwise, against 40
ns before the settled readings, and the model bench's locked run holds the settling check's two windows at each drain
supply. The whole CI took 143 and 168 CPU minutes for the same work on commits 4dd9932 and a5b18be, 251 on commit
5091d54 with readings at 240 and 160 ns, and 222 on commit 88ddfbb with the readings as now, each on a machine of
its day, so a change of that size between runs can come from the machine alone.

The rest bench grew from 0.9 to 11.5 minutes with its seven states a corner, Gear integration and the 50 ps step
limit. The whole CI grew from 123 to 171 CPU minutes with it, the package model and the decoupling in every
whole-IP run, and the larger netlist of the enables.

The logic bench spends almost all of its time in the 301 full-window searches of each parameter set. Without
injection the model steps from one PSCLK edge to the next, and a search holds about 17,600 of them.

Every bench that includes the driver core simulates its extraction, which costs about half again the schematic's
time. KLU is used in every transient but the start-up deck's, whose .noise analysis it would break.
