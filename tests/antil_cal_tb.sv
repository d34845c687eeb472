`timescale 1ns/1fs

// oscillator behind the prescaler, one PSCLK period of 16 / frequency[code]
module antil_osc_model (
  input  logic [5:0] code,
  input  logic       enable,
  output logic       psclk
);

  real frequency [0:63];
  int  stuck = 0;

  // while disabled or stuck the output is refreshed every 2.5 ns. stuck 1
  // holds it low and stuck 2 holds it high
  initial begin
    psclk = 1'b0;
    forever begin
      if (stuck == 0 && enable === 1'b1 && !$isunknown(code)) begin
        #(8.0e9 / frequency[code]);
        psclk = ~psclk;
      end else begin
        #2.5;
        psclk = stuck == 2;
      end
    end
  end

endmodule

module antil_cal_tb;

  localparam real REF_HALF = 1.0e9 / 26.0e6 / 2.0;
  localparam int  LIMIT = 6000;
  localparam int  START_WAIT = 6;
  localparam int  FULL_STEP = 2 + 256 + 3;
  localparam int  SHORT_STEP = 2 + 4 + 3;
  localparam int  FULL_SEARCH = START_WAIT + 7 * FULL_STEP + 1;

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

  int passed = 0;
  int failed = 0;
  int reset_unknowns = 0;
  int edges;
  int trouble;
  int watch_code = -1;
  int watch_count = -1;
  real saved [0:63];

  always #(REF_HALF) CLK_REF = ~CLK_REF;

  antil_cal dut (
    .CLK_REF(CLK_REF), .RST_N(RST_N), .PSCLK(PSCLK), .TARGET(TARGET),
    .SHORT_WIN(SHORT_WIN), .WARM(WARM), .STORED(STORED), .RECAL(RECAL),
    .B(B), .OSC_EN(OSC_EN), .PS_EN(PS_EN), .INJ_EN(INJ_EN), .PA_EN(PA_EN),
    .DONE(DONE), .FAIL(FAIL)
  );

  antil_osc_model oscillator (.code(B), .enable(OSC_EN & PS_EN), .psclk(PSCLK));

  // count seen for one code, read on the cycle the logic compares it
  always @(negedge dut.gate) begin
    repeat (2) @(posedge CLK_REF);
    #1;
    if (B == watch_code) watch_count = dut.count;
  end

  // frequency table
  // a file named by +table= gives 64 frequencies in Hz, code 0 first
  task automatic load_table;
    string name;
    int    file;
    int    code;
    real   value;

    for (code = 0; code < 64; code++)
      oscillator.frequency[code] = 2.12e9 - code * 7.3e6;

    if ($value$plusargs("table=%s", name)) begin
      file = $fopen(name, "r");
      if (file == 0) $fatal(1, "cannot open table %s", name);
      for (code = 0; code < 64; code++)
        if ($fscanf(file, "%f", value) != 1) $fatal(1, "table %s is short", name);
        else oscillator.frequency[code] = value;
      $fclose(file);
    end

    for (code = 0; code < 64; code++) saved[code] = oscillator.frequency[code];
  endtask

  task automatic restore_table;
    for (int code = 0; code < 64; code++) oscillator.frequency[code] = saved[code];
    oscillator.stuck = 0;
  endtask

  function automatic real ideal_count(int code, bit short);
    return oscillator.frequency[code] / 16.0 * (short ? 4.0 : 256.0) * 2.0 * REF_HALF * 1.0e-9;
  endfunction

  // frequency whose full window holds this many prescaled edges
  function automatic real frequency_for(real count);
    return count * 16.0 / (256.0 * 2.0 * REF_HALF * 1.0e-9);
  endfunction

  // reference search on ideal counts
  function automatic int reference_code(int target, bit short);
    int code = 0;
    for (int bit_index = 5; bit_index >= 0; bit_index--)
      if (ideal_count(code | (1 << bit_index), short) * (short ? 64.0 : 1.0) + 2.0 >= target)
        code = code | (1 << bit_index);
    return code;
  endfunction

  // a code is consistent when every decision on its path holds for a count
  // of either floor(ideal) or floor(ideal) + 1
  function automatic bit consistent(int code, int target, bit short);
    int   prefix = 0;
    int   low;
    real  scale = short ? 64.0 : 1.0;
    for (int bit_index = 5; bit_index >= 0; bit_index--) begin
      low = $rtoi(ideal_count(prefix | (1 << bit_index), short));
      if (code & (1 << bit_index)) begin
        if ((low + 1) * scale + 2.0 < target) return 1'b0;
        prefix = prefix | (1 << bit_index);
      end else if (low * scale + 2.0 >= target)
        return 1'b0;
    end
    return 1'b1;
  endfunction

  task automatic report(string name, bit ok, string detail);
    if (ok) passed++;
    else failed++;
    $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  // reset and start
  task automatic start(int target, bit short, bit warm, int stored);
    TARGET = target;
    SHORT_WIN = short;
    WARM = warm;
    STORED = stored;
    @(negedge CLK_REF) RST_N = 1'b0;
    repeat (3) @(negedge CLK_REF);
    RST_N = 1'b1;
  endtask

  // cycles count from the synchronised reset release to DONE. a negative
  // first code skips the check of the starting code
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

  task automatic calibrate(string name, int target, bit short, bit warm, int stored,
                           int expect_code, bit expect_fail, int expect_cycles);
    int first = warm ? stored & 6'b111110 : 0;
    bit ok;
    start(target, short, warm, stored);
    wait_done(first, edges, trouble);
    ok = ended(expect_fail) && trouble == 0 && (expect_fail || B == expect_code) &&
         (expect_cycles < 0 || edges == expect_cycles);
    report(name, ok, $sformatf("target %0d code %0d (expected %0d) fail %b cycles %0d state errors %0d",
                               target, B, expect_code, FAIL, edges, trouble));
  endtask

  initial begin
    int code;
    int target;
    int cycles;
    int misses;
    bit ok;

    load_table;

    // reset
    #1 RST_N = 1'b0;
    TARGET = 11'd1157;
    repeat (4) @(negedge CLK_REF);
    reset_unknowns += unknowns();
    RST_N = 1'b1;
    repeat (40) begin
      @(posedge CLK_REF);
      #1 reset_unknowns += unknowns();
    end
    wait_done(-1, edges, trouble);
    reset_unknowns += unknowns();
    report("reset", reset_unknowns == 0 && trouble == 0,
           $sformatf("%0d unknown output bits after release", reset_unknowns));

    // steps of every bit
    // code c has bit k set over all-zero lower bits and code c - 1 the reverse,
    // so bit k decides between them. each target sits 1.5 counts either side
    // of the step, beyond the one count of phase uncertainty
    for (int bit_index = 5; bit_index >= 0; bit_index--) begin
      code = bit_index == 5 ? 32 : 32 | (1 << bit_index);
      target = $rtoi(ideal_count(code, 1'b0)) + 1;
      calibrate($sformatf("bit %0d below step", bit_index), target, 1'b0, 1'b0, 0, code, 1'b0, FULL_SEARCH);
      target = $rtoi(ideal_count(code, 1'b0)) + 4;
      calibrate($sformatf("bit %0d above step", bit_index), target, 1'b0, 1'b0, 0, code - 1, 1'b0, FULL_SEARCH);
    end

    // offset
    // code 35 is set 0.01 of a count above an integer, so its window holds
    // exactly that many edges. the watched count confirms it
    target = $rtoi(ideal_count(35, 1'b0)) + 2;
    for (int offset = 2; offset <= 3; offset++) begin
      oscillator.frequency[35] = frequency_for(target - offset + 0.01);
      watch_code = 35;
      watch_count = -1;
      start(target, 1'b0, 1'b0, 0);
      wait_done(0, edges, trouble);
      ok = ended(1'b0) && trouble == 0 && watch_count == target - offset && B == (offset == 2 ? 35 : 34);
      report($sformatf("count target-%0d %s", offset, offset == 2 ? "kept" : "rejected"), ok,
             $sformatf("target %0d count of code 35 %0d code %0d", target, watch_count, B));
      watch_code = -1;
      restore_table;
    end

    // warm and short window
    target = 1157;
    code = reference_code(target, 1'b0);
    calibrate("warm full window", target, 1'b0, 1'b1, code, code, 1'b0, START_WAIT + 2 * FULL_STEP + 1);
    calibrate("warm full window, bit 0 stored clear", target, 1'b0, 1'b1, code & 6'b111110, code, 1'b0, START_WAIT + 2 * FULL_STEP + 1);

    start(target, 1'b1, 1'b1, code);
    wait_done(code & 6'b111110, edges, trouble);
    ok = ended(1'b0) && trouble == 0 && B[5:1] == code[5:1] && edges == START_WAIT + SHORT_STEP + 1;
    report("warm short window", ok,
           $sformatf("stored %0d code %0d cycles %0d state errors %0d", code, B, edges, trouble));

    start(target, 1'b1, 1'b0, 0);
    wait_done(0, edges, trouble);
    ok = ended(1'b0) && trouble == 0 && consistent(B, target, 1'b1) && edges == START_WAIT + 6 * SHORT_STEP + 1;
    report("short window search", ok,
           $sformatf("code %0d consistent %b cycles %0d state errors %0d", B, consistent(B, target, 1'b1),
                     edges, trouble));

    // unsuitable stored codes
    calibrate("warm stored 23 at 1.85 GHz", 1138, 1'b0, 1'b1, 23, reference_code(1138, 1'b0), 1'b0,
              START_WAIT + 9 * FULL_STEP + 1);
    calibrate("warm stored 29 at 1.85 GHz", 1138, 1'b0, 1'b1, 29, reference_code(1138, 1'b0), 1'b0, -1);
    calibrate("warm stored 23, target out of reach", 1400, 1'b0, 1'b1, 23, 0, 1'b1, -1);

    // targets outside the tuning range
    calibrate("target above code 0", 1400, 1'b0, 1'b0, 0, 0, 1'b1, FULL_SEARCH);
    calibrate("target below code 63", 900, 1'b0, 1'b0, 0, 63, 1'b1, FULL_SEARCH);

    // recount of the final code
    // with every bit rejected, code 0 is counted only in the recount, and it
    // sits the given number of counts below TARGET
    for (int offset = 8; offset <= 9; offset++) begin
      target = $rtoi(ideal_count(0, 1'b0)) + offset;
      oscillator.frequency[0] = frequency_for(target - offset + 0.01);
      watch_code = 0;
      watch_count = -1;
      start(target, 1'b0, 1'b0, 0);
      wait_done(0, edges, trouble);
      ok = ended(offset > 8) && trouble == 0 && watch_count == target - offset && B == 0 && edges == FULL_SEARCH;
      report($sformatf("recount %0d below target %s", offset, offset > 8 ? "fails" : "passes"), ok,
             $sformatf("target %0d recount %0d code %0d fail %b", target, watch_count, B, FAIL));
      watch_code = -1;
      restore_table;
    end

    // a gap in the bank below code 35 leaves code 35 the given number of
    // counts above TARGET, and every code from 36 up far below it
    for (int offset = 8; offset <= 9; offset++) begin
      target = $rtoi(ideal_count(35, 1'b0)) - offset;
      oscillator.frequency[35] = frequency_for(target + offset + 0.01);
      for (code = 36; code < 64; code++) oscillator.frequency[code] = saved[code] - frequency_for(12.0);
      watch_code = 35;
      watch_count = -1;
      start(target, 1'b0, 1'b0, 0);
      wait_done(0, edges, trouble);
      ok = ended(offset > 8) && trouble == 0 && watch_count == target + offset && B == 35 && edges == FULL_SEARCH;
      report($sformatf("recount %0d above target %s", offset, offset > 8 ? "fails" : "passes"), ok,
             $sformatf("target %0d recount %0d code %0d fail %b", target, watch_count, B, FAIL));
      watch_code = -1;
      restore_table;
    end

    // stopped psclk
    oscillator.stuck = 1;
    calibrate("psclk stuck low", 1157, 1'b0, 1'b0, 0, 0, 1'b1, START_WAIT + FULL_STEP + 1);
    oscillator.stuck = 2;
    calibrate("psclk stuck high", 1157, 1'b0, 1'b0, 0, 0, 1'b1, START_WAIT + FULL_STEP + 1);
    oscillator.stuck = 1;
    calibrate("psclk stuck low, short window", 1157, 1'b1, 1'b1, 33, 0, 1'b1, START_WAIT + SHORT_STEP + 1);
    restore_table;

    start(1157, 1'b0, 1'b0, 0);
    cycles = 2 + START_WAIT + FULL_STEP + 100;
    repeat (cycles) @(posedge CLK_REF);
    @(posedge PSCLK);
    #1 oscillator.stuck = 2;
    wait_done(0, edges, trouble);
    ok = ended(1'b1) && edges + cycles == START_WAIT + 2 * FULL_STEP + 1;
    report("psclk stops high in the second window", ok, $sformatf("fail %b cycles %0d", FAIL, edges + cycles));
    restore_table;

    // inputs sampled at the start
    start(1157, 1'b0, 1'b0, 0);
    repeat (100) @(posedge CLK_REF);
    TARGET = 11'd1400;
    SHORT_WIN = 1'b1;
    WARM = 1'b1;
    wait_done(0, edges, trouble);
    ok = ended(1'b0) && B == reference_code(1157, 1'b0) && edges + 100 == FULL_SEARCH;
    report("inputs changed during calibration", ok, $sformatf("code %0d cycles %0d", B, edges + 100));

    // channel change
    calibrate("recal, first band edge", 1138, 1'b0, 1'b0, 0, reference_code(1138, 1'b0), 1'b0, FULL_SEARCH);
    TARGET = 11'd1175;
    @(negedge CLK_REF) RECAL = 1'b1;
    cycles = 0;
    while (DONE === 1'b1 && cycles < 10) begin
      @(posedge CLK_REF);
      #1;
      cycles++;
    end
    ok = DONE === 1'b0 && PA_EN === 1'b0 && INJ_EN === 1'b0 && PS_EN === 1'b1;
    wait_done(-1, edges, trouble);
    ok = ok && ended(1'b0) && B == reference_code(1175, 1'b0) && edges + 2 + cycles == FULL_SEARCH + 3;
    repeat (100) @(posedge CLK_REF);
    ok = ok && DONE === 1'b1 && PA_EN === 1'b1;
    report("recal to the other band edge", ok,
           $sformatf("target 1175 code %0d (expected %0d) cycles from recal %0d", B,
                     reference_code(1175, 1'b0), edges + cycles + 2));
    RECAL = 1'b0;

    // asynchronous reset assertion
    start(1157, 1'b0, 1'b0, 0);
    repeat (700) @(posedge CLK_REF);
    #7.3 RST_N = 1'b0;
    #0.5;
    ok = {B, OSC_EN, PS_EN, INJ_EN, PA_EN, DONE, FAIL} === 12'd0;
    #20 RST_N = 1'b1;
    wait_done(0, edges, trouble);
    ok = ok && ended(1'b0) && trouble == 0 && B == reference_code(1157, 1'b0);
    report("reset during a window", ok, $sformatf("code after recovery %0d cycles %0d", B, edges));

    // every channel of the band
    misses = 0;
    for (target = 1138; target <= 1175; target++) begin
      start(target, 1'b0, 1'b0, 0);
      wait_done(0, edges, trouble);
      if (!ended(1'b0) || trouble != 0 || !consistent(B, target, 1'b0) || edges != FULL_SEARCH) misses++;
    end
    report("band 1138 to 1175", misses == 0, $sformatf("%0d of 38 targets wrong", misses));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
