Design review
=============

The plan was reviewed before any circuit existed by reading and arithmetic, and a second reading of the plan
against the specification added R1 to R3. Each finding has a failing case, a fix and the test or run that
covers it. The last column says whether that test or run exists in the project yet.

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
     - Partly. The pa bench runs both rows at every corner. The sweep ran on a scratch bench and is not a make target yet.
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
     - the planted fault on centre_error and on failed_channels.
     - Yes. On the nominal sample at slow_cold the patched copy gives 28.9 MHz and 74 failed channels against
       8.8 MHz and none for the design (trim bench, schematic).
   * - D6
     - An off bank switch with its terminals at VDD and an injection device with its source near 0.15 V exceed
       1.5 V at 1.32 V.
     - minor
     - Off-state switch terminals held near 0.7 V through rppd, injection gates near 0.95 V.
     - project rows lv_stress_tuning and lv_stress_lock at fast_cold.
     - Yes. Both rows miss on drain-to-bulk of the pair, which is listed in signoff/pending.
   * - D7
     - Stepping the trim bench code by code and bisecting the lock edges needs about an hour of CI.
     - major
     - Code 0, each bit alone and five full codes in one ngspice session a sample, the other codes summed from
       the bit steps; lock edges placed by Adler's estimate.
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
     - The lock range is the distance between the outermost carriers at which lock was simulated. Adler's
       estimate only places them.
     - the lock bench.
     - Yes.
