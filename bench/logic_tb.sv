`timescale 1ns/1fs

module logic_tb;

  localparam real PI = 3.14159265358979323846;
  localparam real REFERENCE_HZ = 26.0e6;
  localparam real REF_HALF = 0.5e9 / REFERENCE_HZ;
  localparam real COUNT_HZ = 16.0 * REFERENCE_HZ / 256.0;
  localparam real FIRST_HZ = 1.85e9;
  localparam real CHANNEL_HZ = 0.2e6;
  localparam int  CHANNELS = 301;
  localparam real CENTRE_LIMIT_HZ = 12.0e6;
  localparam real DRAIN_V = 0.8;
  localparam real CARRIER_DBM = -6.0;

  // reference cycles of each sequence, counted from the synchronised reset release to DONE
  localparam int  LIMIT = 6000;
  localparam int  START_WAIT = 6;
  localparam int  FULL_STEP = 2 + 256 + 3;
  localparam int  SHORT_STEP = 2 + 4 + 3;
  localparam int  FULL_SEARCH = START_WAIT + 7 * FULL_STEP + 1;
  localparam int  SHORT_SEARCH = START_WAIT + 6 * SHORT_STEP + 1;
  localparam int  WARM_SHORT = START_WAIT + SHORT_STEP + 1;
  localparam int  WARM_RETRY = START_WAIT + 9 * FULL_STEP + 1;
  localparam int  STOPPED = START_WAIT + FULL_STEP + 1;
  // RECAL latency through its synchroniser and edge register
  localparam int  RECAL_LEAD = 2;
  localparam int  RECAL_HOLD = 10;

  // the recount trips at 9 counts, so a carrier nearer than that to an end
  // code is served by that code. 12 counts clears the trip point by more than
  // the window's quantisation and the rounding of TARGET
  localparam real OUTSIDE_COUNTS = 12.0;

  // lock
  // the phase must hold within PHASE_BAND over a span in which the beat at
  // the free-running distance would move it BEAT_MARGIN times as far
  localparam real PHASE_BAND = 1.0e-3;
  localparam real BEAT_MARGIN = 10.0;
  localparam real SETTLE_STEP_NS = 5.0;
  localparam real SETTLE_LIMIT_NS = 600.0;
  localparam real SPAN_MIN_NS = 20.0;
  localparam real SPAN_LIMIT_NS = 400.0;
  localparam real PHASE_STEP = 1.0;
  localparam real SAMPLE_NS = 1.0;
  // slip check
  localparam real SLIP_SPAN_NS = 100.0;
  localparam real SLIP_SETTLE_NS = 50.0;

  // outside the band, inside every die's tuning range
  localparam real BELOW_BAND_HZ = 1.82e9;
  localparam real ABOVE_BAND_HZ = 1.94e9;

  logic        CLK_REF = 1'b0;
  logic        RST_N = 1'b1;
  logic [10:0] TARGET = '0;
  logic        SHORT_WIN = 1'b0;
  logic        WARM = 1'b0;
  logic [5:0]  STORED = '0;
  logic        RECAL = 1'b0;
  wire         PSCLK;
  wire  [5:0]  B;
  wire         OSC_EN, PS_EN, INJ_EN, PA_EN, DONE, FAIL;

  real carrier_hz = 0.0;
  real carrier_phase = 0.0;
  real carrier_dbm = CARRIER_DBM;
  real drain_v = DRAIN_V;
  real out_amplitude;
  real out_phase;
  real out_hz;

  string set_name = "unnamed";
  int    checks = 0;
  int    failures = 0;
  int    reset_unknowns = 0;
  real   worst_error_hz = 0.0;
  real   worst_carrier_hz = 0.0;
  int    longest_search = 0;
  real   released_ns = 0.0;
  real   done_ns = 0.0;
  real   longest_ns = 0.0;
  string longest_name = "none";
  int    codes [0:CHANNELS-1];

  always #(REF_HALF) CLK_REF = ~CLK_REF;

  always @(posedge DONE) done_ns = $realtime;

  antil_cal logic_dut (
    .CLK_REF(CLK_REF), .RST_N(RST_N), .PSCLK(PSCLK), .TARGET(TARGET),
    .SHORT_WIN(SHORT_WIN), .WARM(WARM), .STORED(STORED), .RECAL(RECAL),
    .B(B), .OSC_EN(OSC_EN), .PS_EN(PS_EN), .INJ_EN(INJ_EN), .PA_EN(PA_EN),
    .DONE(DONE), .FAIL(FAIL)
  );

  antil_model #(
`include "antil_parameters.svh"
  ) model (
    .B(B), .OSC_EN(OSC_EN), .INJ_EN(INJ_EN), .PA_EN(PA_EN), .PS_EN(PS_EN),
    .RFIN_HZ(carrier_hz), .RFIN_PHASE(carrier_phase), .RFIN_DBM(carrier_dbm), .VDR(drain_v),
    .PSCLK(PSCLK), .OUT_AMPLITUDE(out_amplitude), .OUT_PHASE(out_phase), .OUT_HZ(out_hz)
  );

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real wrap(real angle);
    return angle - 2.0 * PI * $floor((angle + PI) / (2.0 * PI));
  endfunction

  function automatic real channel_hz(int channel);
    return FIRST_HZ + CHANNEL_HZ * channel;
  endfunction

  function automatic int target_of(real carrier);
    return $rtoi(carrier / COUNT_HZ + 0.5);
  endfunction

  task automatic check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", set_name, what);
    end
  endtask

  // reset and start
  task automatic start(real carrier, bit short, bit warm, int stored);
    carrier_hz = carrier;
    TARGET = target_of(carrier);
    SHORT_WIN = short;
    WARM = warm;
    STORED = stored;
    @(negedge CLK_REF) RST_N = 1'b0;
    carrier_phase = 0.0;
    repeat (3) @(negedge CLK_REF);
    RST_N = 1'b1;
    released_ns = $realtime;
  endtask

  // time from RST_N to DONE
  task automatic timed(string name);
    real span = done_ns - released_ns;
    if (DONE === 1'b1 && span > 0.0 && span > longest_ns) begin
      longest_ns = span;
      longest_name = name;
    end
  endtask

  // a negative first code skips the check of the starting code
  task automatic wait_done(int first_code, output int cycles, output int errors);
    int count = 0;
    errors = 0;
    while (DONE !== 1'b1 && count < LIMIT + 2) begin
      @(posedge CLK_REF);
      #1;
      count++;
      if (count > 2 && DONE !== 1'b1)
        if (OSC_EN !== 1'b1 || PS_EN !== 1'b1 || INJ_EN !== 1'b0 || PA_EN !== 1'b0 || FAIL !== 1'b0)
          errors++;
      if (first_code >= 0 && count > 2 && count < START_WAIT + 2 && B !== first_code)
        errors++;
    end
    cycles = count - 2;
  endtask

  function automatic int unknowns;
    logic [11:0] outputs = {B, OSC_EN, PS_EN, INJ_EN, PA_EN, DONE, FAIL};
    int total = 0;
    for (int bit_index = 0; bit_index < 12; bit_index++)
      if ($isunknown(outputs[bit_index])) total++;
    return total;
  endfunction

  function automatic bit ended(bit expect_fail);
    return DONE === 1'b1 && PS_EN === 1'b0 && OSC_EN === 1'b1 && FAIL === expect_fail &&
           INJ_EN === !expect_fail && PA_EN === !expect_fail;
  endfunction

  function automatic string state_text;
    return $sformatf("code %0d done %b fail %b ps_en %b inj_en %b pa_en %b",
                     B, DONE, FAIL, PS_EN, INJ_EN, PA_EN);
  endfunction

  task automatic check_centre(string name);
    real error = model.free_hz(B) - carrier_hz;
    check(magnitude(error) <= CENTRE_LIMIT_HZ,
          $sformatf("%s: code %0d runs free at %.3f MHz, %.3f MHz from the carrier",
                    name, B, model.free_hz(B) / 1.0e6, error / 1.0e6));
  endtask

  // lock after DONE
  task automatic settle(output bit settled, output real waited);
    real previous = out_phase;
    settled = 1'b0;
    waited = 0.0;
    while (!settled && waited < SETTLE_LIMIT_NS) begin
      #(SETTLE_STEP_NS);
      waited += SETTLE_STEP_NS;
      settled = magnitude(wrap(out_phase - previous)) < 0.1 * PHASE_BAND;
      previous = out_phase;
    end
  endtask

  task automatic check_lock(string name);
    real detuning = model.free_hz(B) - carrier_hz;
    real waited;
    real reference;
    real drift;
    real low = 0.0;
    real high = 0.0;
    real span_ns;
    bit  settled;
    bit  driven = 1'b1;

    if (INJ_EN !== 1'b1) begin
      check(1'b0, $sformatf("%s: no lock to check, INJ_EN is %b", name, INJ_EN));
      return;
    end

    settle(settled, waited);
    check(settled, $sformatf("%s: the phase still moved after %.0f ns of injection at %.3f MHz detuning",
                             name, waited, detuning / 1.0e6));

    // a carrier this close to the free-running frequency shows no beat in a
    // short span, so its phase is stepped instead. a locked output returns to
    // its phase against the carrier, a free-running one stays a radian off
    span_ns = BEAT_MARGIN * PHASE_BAND / (2.0 * PI * magnitude(detuning)) * 1.0e9;
    if (span_ns > SPAN_LIMIT_NS) begin
      reference = out_phase;
      carrier_phase += PHASE_STEP;
      #(SAMPLE_NS);
      settle(settled, waited);
      drift = wrap(out_phase - reference);
      check(settled && magnitude(drift) < PHASE_BAND,
            $sformatf("%s: %.3f rad from its phase %.0f ns after a %.1f rad step of the carrier at %.6f MHz detuning",
                      name, drift, waited, PHASE_STEP, detuning / 1.0e6));
      span_ns = SPAN_MIN_NS;
    end
    if (span_ns < SPAN_MIN_NS) span_ns = SPAN_MIN_NS;

    reference = out_phase;
    for (real elapsed = 0.0; elapsed < span_ns; elapsed += SAMPLE_NS) begin
      #(SAMPLE_NS);
      drift = wrap(out_phase - reference);
      if (drift < low) low = drift;
      if (drift > high) high = drift;
      if (!(out_amplitude > 0.0) || INJ_EN !== 1'b1 || PA_EN !== 1'b1) driven = 1'b0;
    end
    check(high - low < PHASE_BAND,
          $sformatf("%s: the phase moved %.2e rad in %.0f ns at %.3f MHz detuning",
                    name, high - low, span_ns, detuning / 1.0e6));
    check(driven, $sformatf("%s: output amplitude %.3f V, inj_en %b pa_en %b while locked",
                            name, out_amplitude, INJ_EN, PA_EN));
  endtask

  // full window
  task automatic sweep_channels;
    int cycles;
    int trouble;
    real error;
    string name;

    for (int channel = 0; channel < CHANNELS; channel++) begin
      name = $sformatf("channel %0d (%.1f MHz)", channel, channel_hz(channel) / 1.0e6);
      start(channel_hz(channel), 1'b0, 1'b0, 0);
      wait_done(0, cycles, trouble);
      timed(name);
      codes[channel] = B;
      check(ended(1'b0) && trouble == 0,
            $sformatf("%s: %s, state errors %0d", name, state_text(), trouble));
      check(cycles == FULL_SEARCH, $sformatf("%s: %0d cycles, not %0d", name, cycles, FULL_SEARCH));
      if (cycles > longest_search) longest_search = cycles;
      check_centre(name);
      error = magnitude(model.free_hz(B) - carrier_hz);
      if (error > worst_error_hz) begin
        worst_error_hz = error;
        worst_carrier_hz = carrier_hz;
      end
      check_lock(name);
    end
  endtask

  // warm starts
  // the short window keeps the stored upper bits and decides bit 0 alone
  task automatic warm_short(string name, real carrier, int stored);
    int cycles;
    int trouble;

    start(carrier, 1'b1, 1'b1, stored);
    wait_done(stored & 6'b111110, cycles, trouble);
    timed(name);
    check(ended(1'b0) && trouble == 0 && B[5:1] == stored[5:1],
          $sformatf("%s: %s, state errors %0d", name, state_text(), trouble));
    check(cycles == WARM_SHORT, $sformatf("%s: %0d cycles, not %0d", name, cycles, WARM_SHORT));
  endtask

  // a stored code with its two upper bits flipped lies dozens of counts off,
  // so its recount starts the full search
  task automatic warm_starts(int channel);
    int cycles;
    int trouble;
    int stored = codes[channel];
    int unsuitable = codes[channel] ^ 6'b110000;
    string name;

    name = $sformatf("warm short window, channel %0d, stored %0d", channel, stored);
    warm_short(name, channel_hz(channel), stored);
    check_lock(name);

    name = $sformatf("warm full window, channel %0d, stored %0d", channel, unsuitable);
    start(channel_hz(channel), 1'b0, 1'b1, unsuitable);
    wait_done(unsuitable & 6'b111110, cycles, trouble);
    timed(name);
    check(ended(1'b0) && trouble == 0,
          $sformatf("%s: %s, state errors %0d", name, state_text(), trouble));
    check(cycles == WARM_RETRY, $sformatf("%s: %0d cycles, not %0d", name, cycles, WARM_RETRY));
    check_centre(name);
    check_lock(name);
  endtask

  // channel change after DONE
  task automatic recalibrate(int channel);
    int cycles;
    int dropped = 0;
    int trouble;
    bit released;
    string name = $sformatf("recal to channel %0d", channel);

    carrier_hz = channel_hz(channel);
    TARGET = target_of(carrier_hz);
    SHORT_WIN = 1'b0;
    WARM = 1'b0;
    @(negedge CLK_REF) RECAL = 1'b1;
    while (DONE === 1'b1 && dropped < 10) begin
      @(posedge CLK_REF);
      #1;
      dropped++;
    end
    released = DONE === 1'b0 && PA_EN === 1'b0 && INJ_EN === 1'b0 && PS_EN === 1'b1;
    wait_done(-1, cycles, trouble);
    RECAL = 1'b0;
    check(released && ended(1'b0) && trouble == 0,
          $sformatf("%s: released %b, %s, state errors %0d", name, released, state_text(), trouble));
    check(cycles + 2 + dropped == FULL_SEARCH + 3,
          $sformatf("%s: %0d cycles from RECAL, not %0d", name, cycles + 2 + dropped, FULL_SEARCH + 3));
    check_centre(name);
    check_lock(name);
  endtask

  // stopped prescaler
  task automatic stopped_psclk(bit level);
    int cycles;
    int trouble;
    string name = $sformatf("psclk stuck %s", level ? "high" : "low");

    if (level) force model.PSCLK = 1'b1;
    else force model.PSCLK = 1'b0;
    start(channel_hz(150), 1'b0, 1'b0, 0);
    wait_done(0, cycles, trouble);
    timed(name);
    check(ended(1'b1) && trouble == 0, $sformatf("%s: %s, state errors %0d", name, state_text(), trouble));
    check(cycles == STOPPED, $sformatf("%s: %0d cycles, not %0d", name, cycles, STOPPED));
    release model.PSCLK;
  endtask

  // carrier beyond an end of the tuning range
  task automatic outside(int end_code);
    int cycles;
    int trouble;
    real carrier = model.free_hz(end_code) + (end_code == 0 ? 1.0 : -1.0) * OUTSIDE_COUNTS * COUNT_HZ;
    string name = $sformatf("carrier %.1f MHz beyond code %0d", carrier / 1.0e6, end_code);

    start(carrier, 1'b0, 1'b0, 0);
    wait_done(0, cycles, trouble);
    timed(name);
    check(ended(1'b1) && trouble == 0 && B == end_code,
          $sformatf("%s: %s, state errors %0d", name, state_text(), trouble));
    check(cycles == FULL_SEARCH, $sformatf("%s: %0d cycles, not %0d", name, cycles, FULL_SEARCH));
  endtask

  // output enabled off the carrier
  task automatic check_unlocked(string name);
    real detuning = model.free_hz(B) - carrier_hz;
    real slips;

    #(SLIP_SETTLE_NS);
    slips = model.oscillator - model.carrier;
    #(SLIP_SPAN_NS);
    slips = (model.oscillator - model.carrier) - slips;
    check(magnitude(detuning) > model.lock_hz && magnitude(slips) >= 1.0 && out_amplitude > 0.0 &&
          INJ_EN === 1'b1 && PA_EN === 1'b1,
          $sformatf("%s: %.1f cycles slipped in %.0f ns at %.3f MHz detuning, lock range %.3f MHz, output %.3f V",
                    name, slips, SLIP_SPAN_NS, detuning / 1.0e6, model.lock_hz / 1.0e6, out_amplitude));
    $display("case %s: %s, %.3f MHz free-running, %.3f MHz from the carrier, %.1f cycles slipped in %.0f ns",
             name, state_text(), model.free_hz(B) / 1.0e6, detuning / 1.0e6, slips, SLIP_SPAN_NS);
  endtask

  // wrong stored code with the short window, which has no recount
  task automatic short_window_wrong_code(int stored, real carrier);
    string name = $sformatf("warm short window, stored %0d, carrier %.1f MHz", stored, carrier / 1.0e6);

    warm_short(name, carrier, stored);
    check_unlocked(name);
  endtask

  // a RECAL edge before the search ends is lost, so the search keeps its
  // first TARGET and only a new edge after DONE starts a calibration
  task automatic recal_during_search(int channel, int other);
    int cycles;
    int trouble;
    bit held = 1'b1;
    string name = $sformatf("recal during the search, channel %0d then %0d", channel, other);

    start(channel_hz(channel), 1'b0, 1'b0, 0);
    repeat (FULL_SEARCH / 2) @(posedge CLK_REF);
    @(negedge CLK_REF);
    carrier_hz = channel_hz(other);
    TARGET = target_of(carrier_hz);
    RECAL = 1'b1;
    wait_done(-1, cycles, trouble);
    check(ended(1'b0) && trouble == 0,
          $sformatf("%s: %s, state errors %0d", name, state_text(), trouble));
    check(FULL_SEARCH / 2 + cycles == FULL_SEARCH,
          $sformatf("%s: %0d cycles, not %0d", name, FULL_SEARCH / 2 + cycles, FULL_SEARCH));
    check(magnitude(model.free_hz(B) - channel_hz(channel)) <= CENTRE_LIMIT_HZ,
          $sformatf("%s: code %0d runs free at %.3f MHz, not centred on the first channel",
                    name, B, model.free_hz(B) / 1.0e6));
    repeat (RECAL_HOLD) begin
      @(posedge CLK_REF);
      #1;
      if (!ended(1'b0)) held = 1'b0;
    end
    check(held, $sformatf("%s: DONE did not hold with RECAL high, %s", name, state_text()));
    check_unlocked(name);

    @(negedge CLK_REF) RECAL = 1'b0;
    repeat (3) @(negedge CLK_REF);
    recalibrate(other);
  endtask

  // RECAL just before DONE
  task automatic recal_before_done(int lead, bit taken);
    int cycles;
    int trouble;
    int elapsed = FULL_SEARCH + 1 - lead;
    bit restarted = 1'b0;
    string name = $sformatf("recal %0d cycles before done", lead);

    start(channel_hz(150), 1'b0, 1'b0, 0);
    repeat (elapsed) @(posedge CLK_REF);
    @(negedge CLK_REF) RECAL = 1'b1;
    wait_done(-1, cycles, trouble);
    check(ended(1'b0) && trouble == 0 && elapsed + cycles == FULL_SEARCH,
          $sformatf("%s: %s after %0d cycles, state errors %0d", name, state_text(), elapsed + cycles, trouble));
    repeat (RECAL_HOLD) begin
      @(posedge CLK_REF);
      #1;
      if (DONE !== 1'b1) restarted = 1'b1;
    end
    check(restarted == taken, $sformatf("%s: restarted %b, expected %b", name, restarted, taken));
    if (restarted) begin
      wait_done(-1, cycles, trouble);
      check(ended(1'b0) && trouble == 0, $sformatf("%s: %s, state errors %0d", name, state_text(), trouble));
      check_centre(name);
    end
    $display("case %s: restarted %b", name, restarted);
    @(negedge CLK_REF) RECAL = 1'b0;
    repeat (3) @(negedge CLK_REF);
  endtask

  // short window from reset, result not checked
  task automatic short_search(int channel);
    int cycles;
    int trouble;
    string name = $sformatf("short window search, channel %0d", channel);

    start(channel_hz(channel), 1'b1, 1'b0, 0);
    wait_done(0, cycles, trouble);
    timed(name);
    check(ended(1'b0) && trouble == 0, $sformatf("%s: %s, state errors %0d", name, state_text(), trouble));
    check(cycles == SHORT_SEARCH, $sformatf("%s: %0d cycles, not %0d", name, cycles, SHORT_SEARCH));
    $display("case %s: %s, %.3f MHz free-running, %.3f MHz from the carrier, done after %.3f us",
             name, state_text(), model.free_hz(B) / 1.0e6, (model.free_hz(B) - carrier_hz) / 1.0e6,
             (done_ns - released_ns) / 1.0e3);
  endtask

  // TARGET outside the band
  task automatic beyond_band(real carrier);
    int cycles;
    int trouble;
    string name = $sformatf("carrier %.1f MHz beyond the band", carrier / 1.0e6);

    start(carrier, 1'b0, 1'b0, 0);
    wait_done(0, cycles, trouble);
    timed(name);
    check(ended(1'b0) && trouble == 0,
          $sformatf("%s: %s, state errors %0d", name, state_text(), trouble));
    check(cycles == FULL_SEARCH, $sformatf("%s: %0d cycles, not %0d", name, cycles, FULL_SEARCH));
    check_centre(name);
    check_lock(name);
    $display("case %s: target %0d, %s, %.3f MHz free-running", name, TARGET, state_text(),
             model.free_hz(B) / 1.0e6);
  endtask

  task automatic reset_test;
    int cycles;
    int trouble;

    #1 RST_N = 1'b0;
    carrier_hz = channel_hz(150);
    TARGET = target_of(carrier_hz);
    repeat (4) @(negedge CLK_REF);
    reset_unknowns += unknowns();
    RST_N = 1'b1;
    repeat (40) begin
      @(posedge CLK_REF);
      #1 reset_unknowns += unknowns();
    end
    wait_done(-1, cycles, trouble);
    reset_unknowns += unknowns();
    $display("reset: %0d unknown output bits", reset_unknowns);
  endtask

  initial begin
    void'($value$plusargs("set=%s", set_name));

    if ($test$plusargs("reset")) reset_test();

    stopped_psclk(1'b0);
    stopped_psclk(1'b1);
    sweep_channels();
    warm_starts(0);
    warm_starts(150);
    warm_starts(CHANNELS - 1);
    recalibrate(0);
    recalibrate(150);
    outside(0);
    outside(63);
    short_search(0);
    short_search(150);
    short_search(CHANNELS - 1);
    short_window_wrong_code(1, 1.88e9);
    recal_during_search(0, CHANNELS - 1);
    recal_before_done(RECAL_LEAD + 1, 1'b0);
    recal_before_done(RECAL_LEAD, 1'b1);
    beyond_band(BELOW_BAND_HZ);
    beyond_band(ABOVE_BAND_HZ);

    $display("case longest calibration: %s, %.3f us", longest_name, longest_ns / 1.0e3);
    $display({"closing %s: %0d checks, %0d failed, worst centre error %.3f MHz at %.1f MHz, full search %0d cycles, ",
              "longest calibration %.3f us"}, set_name, checks, failures, worst_error_hz / 1.0e6,
             worst_carrier_hz / 1.0e6, longest_search, longest_ns / 1.0e3);
    $finish;
  end

endmodule
