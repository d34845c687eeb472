`timescale 1ns/1fs

module trim_search;

  localparam real REFERENCE_HZ = 26.0e6;
  localparam int CHANNELS = 301;

  logic clk_ref = 1'b0;
  logic rst_n = 1'b0;
  logic psclk = 1'b0;
  logic [10:0] target;
  logic [5:0] code;
  logic osc_en, ps_en, inj_en, pa_en, done, fail;

  real tuning [0:63];
  real carrier;
  integer table_file, channel, entry, scanned;
  string table_path;

  antil_cal dut (
    .CLK_REF(clk_ref), .RST_N(rst_n), .PSCLK(psclk), .TARGET(target),
    .SHORT_WIN(1'b0), .WARM(1'b0), .STORED(6'd0), .RECAL(1'b0),
    .B(code), .OSC_EN(osc_en), .PS_EN(ps_en), .INJ_EN(inj_en), .PA_EN(pa_en),
    .DONE(done), .FAIL(fail)
  );

  always #(0.5e9 / REFERENCE_HZ) clk_ref = ~clk_ref;

  // prescaled oscillator, free-running at the tabulated frequency of the present code
  always begin
    if (osc_en && ps_en) #(8.0e9 / tuning[code]) psclk = ~psclk;
    else #1 psclk = psclk;
  end

  initial begin
    if (!$value$plusargs("table=%s", table_path)) $fatal(1, "no +table= given");
    table_file = $fopen(table_path, "r");
    if (table_file == 0) $fatal(1, "cannot open %s", table_path);
    for (entry = 0; entry < 64; entry++) begin
      scanned = $fscanf(table_file, "%f\n", tuning[entry]);
      if (scanned != 1 || tuning[entry] <= 0) $fatal(1, "bad tuning table line %0d", entry);
    end
    $fclose(table_file);

    for (channel = 0; channel < CHANNELS; channel++) begin
      carrier = 1.85e9 + 0.2e6 * channel;
      target = $rtoi(carrier * 256.0 / (16.0 * REFERENCE_HZ) + 0.5);
      rst_n = 1'b0;
      #100 rst_n = 1'b1;
      wait (done === 1'b1);
      $display("channel %0d carrier %.1f target %0d code %0d fail %0d", channel, carrier, target, code, fail);
      #50;
    end
    $finish;
  end

endmodule
