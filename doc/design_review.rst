Design review
=============

The plan was reviewed before any circuit existed by reading and arithmetic, and a second reading of the plan
against the specification added R1 to R3. The first cut was then reviewed against its own benches and
measurements (C1 to C11), and the changed plan by reading and arithmetic (A1 to A8). A third round read the
landed design's netlists, benches and layout script with scratch runs at fast_cold, and tried the IP as an
integrator would around the model and the logic (S1 to S9), and read the plan for the supply states (P4) and for the resonant gate drive (G1, G2, G4). The exits from transmission
and the settling of the output were checked later (E1, E2). The
figures in their failing cases come from the review's scratch runs on the schematic, and those in their fixes from
single-bench `signoff sim` runs on the schematic with the driver core extracted, recorded in the failures document,
unless a row names another run. Each finding has a failing case, a fix and the test or run that covers it. The last column says whether that test or run exists in the
project yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - D1
     - A plain Class-E pair at 8 to 10 ohm a side reaches about 11 dBm at typical and 10 dBm at slow_hot, and a
       wider switch costs more gate power than it saves.
     - blocker
     - Cross-coupled sg13_hv assisting pair whose gates are AC coupled from the opposite drains and form most of
       the shunt capacitance.
     - pout and pae at every corner; the width and load sweep of the output stage.
     - Yes. The pa bench runs both rows at every corner, and `make pa-sweep` records the width and load sweep
       in the pa sweep document. Both rows are still unmet after four recorded points.
   * - D2
     - With DC-coupled assisting gates at VDR the output stage has loop gain and can transmit an unlocked carrier
       while the driver is counted.
     - major
     - Assisting gates AC coupled and biased through rppd from a bias that PA_EN switches to VSS.
     - idle row of the tuning bench at every corner.
     - Yes.
   * - D3
     - A code deposited at time zero is either cleared by reset, after which the short window lands up to
       100 MHz off, or leaves the logic unknown.
     - major
     - WARM and STORED inputs; a WARM start runs only the last search step.
     - logic bench cases with WARM on and off; reset test; the system bench.
     - Yes.
   * - D4
     - Leaving the off-state switch capacitance out of the bank budget loses tuning range at one end or the other.
     - major
     - Each bit designed on on minus off capacitance, the off states counted in the code-0 total, branch Q at
       least 25.
     - on and off capacitance of each bit from .ac; tuning_low and tuning_high at every corner and sample.
     - Partly. The tuning rows run at every corner and sample. The .ac of each bit ran on a scratch bench of the core, and its table is in the datasheet.
   * - D5
     - A bank fault of bit 4 drawn with 8 units is invisible at slow_cold, where the search still lands.
     - major
     - Plant bit 4 copied from bit 5 (32 units), which opens a gap of unreachable codes across the band.
     - the planted fault on centre_error_nominal, the nominal die at slow_cold.
     - Yes. The patch changes the schematic and the layout script alike. On the nominal die at slow_cold the
       patched copy gives 54.2 MHz and 196 failed channels (trim bench on commit c2ea600, extracted core).
   * - D6
     - An off bank switch with its terminals at VDD and an injection device with its source near 0.15 V exceed
       1.5 V at 1.32 V.
     - minor
     - Off-state switch terminals held near 0.7 V through rppd, injection gates near 0.95 V.
     - project rows lv_stress_tuning and lv_stress_lock at fast_cold.
     - Yes. With both pairs in isolated p-wells both rows are met on the extracted core.
   * - D7
     - Stepping the trim bench code by code and bisecting the lock edges needs about an hour of CI.
     - major
     - Code 0, each bit alone and five full codes in one ngspice session a sample, the other codes summed from
       the bit steps; one lock run a side placed from an estimate.
     - the CPU time of each bench in the benches document.
     - Yes, in the benches document.
   * - D8
     - With no PSCLK every count is zero, B stays 0 and the output is enabled far out of band.
     - minor
     - FAIL output, with INJ_EN and PA_EN held low when a window saw no PSCLK edge.
     - logic bench cases with PSCLK stuck low and stuck high.
     - Yes.
   * - D9
     - The keep rule was an offset of one count, and the cycle count and count-clock limit were misstated.
     - minor
     - Keep the bit when the count is at least TARGET minus 2; 150 MHz count clock in the SDC.
     - logic bench cases at TARGET minus 2 and minus 3; the flow's SDC.
     - Yes.
   * - R1
     - A code calibrated for 1.88 GHz is kept when the radio moves to 1.85 GHz, 42 MHz away, and the driver
       slips, while every row still passes.
     - major
     - A code is valid only for the carrier in TARGET. RECAL lowers PA_EN and INJ_EN, samples TARGET again and
       repeats the calibration.
     - logic bench case that moves from one band edge to the other.
     - Yes.
   * - R2
     - A WARM start from a code stored at 1.91 GHz keeps its upper bits, reports DONE and transmits 60 MHz from a
       1.85 GHz carrier.
     - major
     - With the full window the final code is counted again. A count 9 or more from TARGET starts the full
       search after a WARM start, and raises FAIL otherwise.
     - logic bench case with stored code 23 and TARGET 1138; cases with the recount 8 and 9 counts either side
       of TARGET.
     - Yes.
   * - R3
     - Accepting Adler edges confirmed 2 MHz inside and outside can report 62 MHz for a true range of 58.4 MHz.
     - major
     - The lock range is the sum of the edges that locked runs prove, each less the detector's bound (C5).
     - the lock bench.
     - Yes.
   * - C1
     - 2 uV of seeded noise with no oscillation gave startup_ns = 2.5, because the settled amplitude was taken
       from the same waveform.
     - blocker
     - The 90% definition stays. The settled amplitude is printed as a figure of its own and held to 0.3 V
       differential by the project row startup_amplitude, and no start-up time is printed under that floor.
     - tests test_dead_oscillator_fails_startup and test_startup_time_of_a_slow_oscillator; the planted tail
       mirror fault, caught by startup_amplitude.
     - Yes.
   * - C2
     - The pa bench printed its figures whether or not the driver locked, so an output 10 MHz off the carrier
       still read 13.95 dBm.
     - major
     - The pa bench prints no output, PAE, stress or DC figure for a run that did not lock, and exits with an
       error.
     - the pa bench at every corner and point.
     - Yes.
   * - C3
     - A decaying 20 mV ringing returned 2.100 GHz, so tuning, trim and the code searches passed on a dead tank.
     - major
     - A free-running frequency needs a tank amplitude of at least 0.3 V differential in both halves of its
       window, and the second half must hold 90% of the first.
     - test_dead_or_decaying_tank_gives_no_frequency; every free-running run of the tuning, pa, lock, trim and
       system benches.
     - Yes.
   * - C4, A3
     - A 1 mV copy of the injection read locked, and over 12.8 ns a free-running tank 4.4 MHz from the carrier
       read locked.
     - major
     - Lock needs the tank's fundamental at 0.3 V or more in every window, and the phase limit is cut until
       the detector's bound is a third of the distance between the free-running frequency and the carrier.
       The pa bench lengthens its run when the tank is near the carrier, and a span too short to decide fails.
     - test_small_copy_of_the_injection_is_not_locked, test_free_tank_near_the_carrier_is_not_locked,
       test_span_too_short_for_the_distance_fails; the pa, lock and system benches.
     - Yes.
   * - C5
     - Carriers up to about 0.75 MHz outside an edge read locked, so the printed lock range could exceed the
       true one.
     - major
     - Each locked run proves an edge at its detuning less the detector's bound, and the range is the sum of the
       two proven edges. Lock on one side only fails.
     - test_adler_just_outside_the_range_never_overstates and test_adler_lock_inside_the_range_proves_an_edge on
       phase trajectories from Adler's equation; test_lock_range_needs_both_sides.
     - Yes.
   * - C6
     - The start-up of the self-biased pre-driver stages was neither shown nor listed.
     - minor
     - The startup bench reads the swing of the first lv stage and of the self-biased hv stage after the tank
       starts.
     - startup bench figures lv_stage_swing_pct and hv_stage_swing_pct.
     - Yes.
   * - C7
     - A window past the end of the data was clamped silently (40 ns asked of a 25 ns run gave 9.99 dBm), and
       mean_over accepted a window past the data or reversed.
     - minor
     - Every window is checked to lie inside the data and to run forwards.
     - test_window_outside_the_data_fails.
     - Yes.
   * - C8
     - Stress peaks skipped the turn-on transient.
     - minor
     - The pa, lock and tuning benches read stress over the whole run.
     - stress_vds, stress_vdg, lv_stress_tuning and lv_stress_lock.
     - Yes.
   * - C9
     - The runs defaulted PDK_ROOT to a path of one machine, which hid an unset variable.
     - minor
     - The bench code exits when PDK_ROOT is unset. The flow script stops with a clear message when the sign-off
       tool's SDC helper is missing.
     - test_unset_kit_root_fails.
     - Yes.
   * - C10, A4
     - The trim bench ignored channels that raised FAIL, and failing the bench on them would turn the planted
       bank fault into a crash. The recount tripped at 8 counts, which a good die at 10.6 MHz reaches.
     - major
     - The trim bench prints failed_channels with a project row of at most 0 and still prints centre_error. The
       recount trips at 9 counts. relative_phase raises on a carrier that is not positive, and the bench code's
       worst-value picks have tests in both orders.
     - logic bench cases at 8 and 9 counts; the failed_channels row; test_negative_carrier_fails;
       test_nearest_code_in_both_orders.
     - Yes.
   * - C11
     - .ci/run passed when no configuration matched.
     - minor
     - .ci/run fails when signoff/ holds no configuration.
     - .ci/run.
     - Yes.
   * - A1
     - The CI budget could not hold with the trim bench stepping codes inside one transient and the lock search
       as planned.
     - blocker
     - Trim from code 0 and each bit alone with check codes, one lock run a side with a proven lower bound, a
       6-cycle start wait, static pins through 1 kohm.
     - the whole CI's CPU time in the benches document.
     - Yes.

   * - A5
     - Timing the start-up to an absolute amplitude would fail a running driver with a low settled amplitude, or
       report earlier than the row's point.
     - minor
     - The 90% figure stays, and the startup_amplitude row fails separately when the settled amplitude is under
       0.3 V.
     - the same tests as C1.
     - Yes.
   * - A2
     - The first-order point overstated output power and PAE, and an assisting bias at VDD puts about 3.4 V from
       gate to drain on the assisting device at fast_cold.
     - major
     - The output path was taken through three recorded points, with the assisting bias at 0.8 of the mean of the
       switch gates. The third point stopped transmitting at slow_hot, so the first cut's output path stands,
       with its assisting bias at VDD, and stress_vdg is met there at fast_cold. pout and pae stay unmet with
       their best figures.
     - pout, pae and stress_vdg at every corner they name; `make pa-sweep`.
     - Yes. stress_vdg is met. pout and pae are listed in signoff/pending.
   * - A6
     - A coupled level shift rests with both switch gates at VPD when its input stops, which shorts the drain
       supply through the chokes (215 to 429 mA).
     - blocker
     - PA_EN level-shifted to VPD by DC clamping the coupled gates to VSS, with the level shift's pmos reference
       the stronger, rested safely (0.1 mA at most) but stopped transmitting at slow_hot. A replica-biased hv stage
       rested safely only with an offset that stopped it at slow_hot as well. Open: the first cut's output path
       stands and draws 97 to 355 mA from VDR with the tank stopped and PA_EN high, which the calibration logic
       never commands (OSC_EN stays high after reset, and FAIL holds PA_EN low when PSCLK stops).
     - project row rest_current on the rest bench at fast_cold and slow_hot.
     - Yes. The row is met since the activity detector and fail-safe enable of S3.
   * - A7
     - The pae row binds at fast_cold, where VPD is 2.75 V, and through dc_power at typical with 0.9 V, as much
       as at slow_hot.
     - major
     - Every recorded point was taken through slow_hot, fast_cold and typical at 0.9 V.
     - pae at every corner and dc_power; the recorded points in the failures document.
     - Yes. dc_power is met, pae is listed in signoff/pending.
   * - A8
     - Assisting width adds drain capacitance faster than the shunt budget grows as the load falls, so the
       driven switch and its chain must grow as well.
     - major
     - Drain efficiency and VPD were budgeted together over the width and load sweep with the real chain.
     - `make pa-sweep`, results in the pa sweep document.
     - Yes.
   * - S1
     - Locked and transmitting at fast_cold and 0.9 V, VDD and the logic pins fall in 2 ns while VPD and VDR stay
       up. The hv enable latch held the switch gates at VPD for 22 ns (366 mA peak from VDR), then VPD drew 31 mA
       for as long as VDD was off. With VPD up before VDD the latch settled enabled at slow_hot (151 mA from VDR).
     - blocker
     - The latch is gone. The hv enable is pulled toward disabled by a weak VPD-powered pmos, and only an nmos stack
       whose top gate is VDD itself (then PA_EN, then the activity detector) can override it, so without VDD the
       output stage reads disabled. OSC_EN reaches the hv stage's park switches the same way.
     - Project rows vdd_absent_gate, vdd_absent_gate_level, vdd_absent_vdr and vdd_absent_vpd on the rest bench at
       fast_cold and slow_hot: VDD falling in 10 ns while transmitting, and VPD and VDR up with VDD swept from 0 to
       0.7 V by .dc, then one transient at the sweep's worst point.
     - Yes. Every row is met.
   * - S2
     - With every enable low the self-biased stages rested at their trip points: 8.5 mA from VPD and 3.3 mA from
       VDD at fast_cold.
     - major
     - OSC_EN parks the chain. An lv nmos pulls the first lv gate to VSS and an lv transmission gate opens its
       feedback resistor. A VPD-side pmos pulls the hv gate to VPD and an hv transmission gate, driven from the
       fail-safe run signal, opens the 2.6 kohm feedback resistor (P4).
     - Project rows off_vdd, off_vpd, off_vdr and off_gate on the rest bench at fast_cold and slow_hot, and
       calibration_vdr for calibration.
     - Yes. Every row is met.
   * - S3
     - PA_EN high with the tank at rest drew 97 mA at slow_hot and 355 mA at fast_cold from VDR, whether the tank
       stopped through OSC_EN or never started with IBIAS absent.
     - blocker
     - An activity detector on the two taps of the pre-driver gates the enable. Each of its two lv pull-downs is
       gated by one tap with its source on the other, so only a differential swing pulls the sense node down, and
       250 kohm with 150 fF releases it about 30 ns after the swing stops. Taps that rest, are parked, or ring
       together on the supply leave it off (an edge detector that saw such ringing is in the failures document).
       The assisting bias is passed from VDD by the hv enable and pulled to VSS without it.
     - Project rows rest_current, dead_gate and dead_vdr on the rest bench at fast_cold and slow_hot, with IBIAS
       absent and with OSC_EN falling while PA_EN stays high; detector_margin on the pa bench and the detector's
       margin printed by the lock bench while locked.
     - Yes. Every row is met, and rest_current left the pending list.
   * - S4
     - With ideal supplies the drain node's RF current from the balun's return arm was hidden. Behind 1 nH the VDR
       pin swung 0.63 to 1.16 V at fast_cold.
     - major
     - Every whole-IP bench feeds VDD, VPD and VDR through the package model in bench/package.sp (1 nH and
       0.1 ohm a pin, 100 nF beyond it). The IP carries 150 pF of cap_cmim on the drain node, 75 pF on VPD and
       75 pF on VDD, of which 50 pF on each of VPD and VDD sit behind 4.4 ohm to damp the pin resonance. The VDD
       decoupling was added because the tank's centre taps bouncing on the VDD pin cost 0.4 dB at slow_hot.
     - Project rows ripple (every corner at 0.8 V) and ripple_full_drain (fast_cold at 0.9 V) on the pa bench,
       the worst of the three rails' ripple at f0.
     - Yes. Both rows are met. The change to pout, pae, dc_power and stress is in the failures document.
   * - S5
     - Only the core's lv devices had stress rows. The assisting-bias inverter reached 1.44 V drain-gate at
       fast_cold.
     - major
     - The lv stress rows read every lv device of the IP through the netlist (core, pre-driver, detector, enables,
       prescaler). The assisting-bias inverter is gone, as the bias is passed by an hv device. The prescaler's
       dynamic nodes reached 1.59 V across a device in calibration at fast_cold and now carry about 5 fF each.
     - lv_stress_tuning (calibration) and lv_stress_lock (locked) at fast_cold.
     - Yes. Both rows are met, lv_stress_tuning with a few millivolts to spare over the mismatch samples.
   * - S6
     - With SHORT_WIN high there is no recount, so a WARM start from a wrong stored code, or a short-window search
       that lands far off, enables the output unlocked with FAIL low.
     - major
     - The datasheet gives the short window as a test and simulation mode whose result is not checked. The full
       window keeps its recount.
     - Logic bench cases with the short window from reset and from a wrong stored code, printed and not judged.
     - Yes.
   * - S7
     - The datasheet had no supply order, no off current, supply currents at typical only, no pin loads or RFIN
       impedance, no longest calibration time, nothing on a RECAL before DONE or a TARGET outside the band, a VSS
       level of 1.08 to 1.32 V, and the lock range only as the proven lower bound.
     - major
     - The datasheet's integration section, each figure from a named run: the rest bench's states, the model
       bench's supply fits at 0.8 and 0.9 V at every corner, `make pins` for the pin loads, PSCLK's drive and
       IBIAS's compliance, the logic bench for the calibration times and the RECAL and TARGET cases, and
       `make lock-edges` for each edge of the lock range within 1 MHz at every corner at -6 and -12 dBm.
     - Reading the datasheet against the runs it names.
     - Yes. The pin loads could not be run at fast_cold, whose operating point did not converge in the pin-load
       deck.
   * - S8
     - The model accepted any input: VDR of 1 kV gave a 1206 V output, a negative carrier was taken for none, the
       injected level did not change the lock range, and `make model-parameters` overwrote the parameter files
       from a garbled input.
     - minor
     - The model stops with $fatal on VDR, carrier or level out of range, scales its lock range with the injected
       amplitude by an exponent fitted from the lock edges at -6 and -12 dBm, and `make model-parameters` writes
       nothing unless every input reads.
     - tests/test_model.py and tests/test_collect_parameters.py, with out-of-range inputs and garbled and missing
       inputs to the copy.
     - Yes.
   * - S9
     - From a clone in a folder whose name has a capital letter, the system bench ran with no logic: ngspice
       lowercases the d_cosim model's arguments, so the compiled logic was not found.
     - major
     - The compiled logic is copied into the run folder and named by a relative lower-case name, and the bench
       fails as soon as the co-simulator's log shows an unopened input, no ports or mismatched port counts.
     - tests/test_cosim.py runs a d_cosim deck from a folder named Chips/ANTIL and checks the logic's outputs.
     - Yes. The system bench, run at typical from a clone of commit 3210fc1 in a folder named Chips/ANTIL, met
       function_typical (final code 28, locked, 14.13 dBm at OUT).
   * - P4
     - Parking the self-biased hv stage with its gate at VPD puts its 2.6 kohm feedback resistor across VPD, about
       1 mA a chain against the off state's 20 uA.
     - major
     - The parked stage opens its feedback path with an hv transmission gate driven from the fail-safe run signal,
       which is powered from VPD and reads parked without VDD.
     - off_vpd and the VDD-absent rows on the rest bench, and the startup bench's hv swing at slow_cold.
     - Yes.
   * - E1
     - A reset or OSC_EN falling while transmitting drove both switches on: 3.62 V drain-source, 3.85 V drain-gate at fast_cold.
     - blocker
     - The lv park goes to VSS, and the run signal disables the output stage.
     - shutdown_vds, shutdown_vdg.
     - Yes.
   * - E2
     - The pa and model benches read output power while the bias nodes still charged; the model lay 1.28 dB below settled transistors at slow_hot.
     - major
     - Read after 160 ns (slow process) or 120 ns.
     - pa_settled, model_settled.
     - Yes.
   * - G1
     - A smaller final inverter hands the switch timing to the gate tank: with 7 nH coils, a 40/112 um final
       inverter and 600 um switches the coil tied the gate's DC level to the inverter's average, the gate ran from
       0.15 to 1.79 V at slow_hot and conducted for 234 degrees, and the switch closed on 1.16 V.
     - major
     - A 12 pF coupling MIM between each final inverter and its switch gate, and a mid node for both gate coils
       biased by a 3 um diode from VPD (near 1.2 V) and pulled to VSS with its feed off whenever the hv enable,
       which the fail-safe enable and the activity detector gate, is low. Conduction and the drain voltage at
       closing are printed at every pa point.
     - The pa bench's gate_peak_v, gate_trough_v, conduction_deg and closing_v at every corner and both band
       edges, and every supply-state row of the rest bench.
     - Yes. In the whole CI run on commit 607b1b3 (schematic, driver core extracted) the gate runs from 0.35 to 1.81 V at slow_hot (272 degrees,
       closing on 1.60 V) and from -0.12 to 2.34 V at fast_cold (213 degrees, 1.62 V), and every rest row is met.
       The closing voltage stays 1.6 to 1.8 V, so the timing target is printed but not reached.
   * - G2
     - Long conduction would put a Class-E drain over the stress rows: at fast_cold with 0.9 V the scratch point
       conducted 211 degrees, and once zero-voltage switching forms a drain whose mean must fit into a 41%
       off-time peaks near 3.6 V.
     - major
     - The on-time at fast_cold held at 45 to 50% through the gate's own DC level before zero-voltage switching
       is pursued.
     - stress_vds, stress_vdg and gate_stress at fast_cold with 0.9 V at both band edges on every design point,
       with conduction_deg printed.
     - Partly. The rows run at both band edges and are met (2.54, 3.05 and 2.71 V in the whole CI run on commit 607b1b3, schematic with the driver core extracted), but the
       on-time at fast_cold is 213 degrees (59%): the diode follows the hv threshold by only about 0.07 V from
       slow_hot to fast_cold, and every lower DC level tried cost output power at slow_hot (failures document).
       Zero-voltage switching was not pursued, which is why the drain still peaks at 2.5 V.
   * - G4
     - The landed load was too low for the switch, and no bench showed where the drain power goes: the four
       output devices took 24.2 of 39.6 mW of VDR at slow_hot against 3.4 mW in the coils.
     - major
     - The pa bench prints each output device's channel loss, each coil's loss and the load's power as loss_
       figures with their sum against VDR; the lattice is set for 50 ohm across the drains; `make pa-sweep`
       sweeps the gate coil, the switch width and the load (35 to 100 ohm).
     - The loss_ figures of the pa bench at every corner, the power budget of the datasheet, and the pa sweep
       document.
     - Yes. At slow_hot and 1.91 GHz the switch channels take 19.5 of 53.9 mW and the load 19.3 mW, and the sum
       accounts for 91 to 94% of VDR at slow_hot, typical and fast_cold (whole CI run on commit 607b1b3, schematic with the driver core extracted). In the
       sweep, run on commit f3f2e5a, 70 ohm gained 0.37 points at slow_hot but lost 2.46 at fast_cold, so 50 ohm stays.
