`timescale 1ns/1fs

module model_tb;

  localparam real REFERENCE_HZ = 26.0e6;
  localparam real SEARCH_LIMIT_NS = 200.0e3;
  localparam real SETTLE_NS = 300.0;
  localparam int  SAMPLES = 200;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic [10:0] target;
  logic [5:0]  code;
  logic        osc_en, ps_en, inj_en, pa_en, done, fail;
  logic        psclk;
  real         carrier_hz;
  real         vdr;
  real         rfin_dbm;
  real         out_amplitude, out_phase, out_hz;
  real         first_phase, offset, lowest, highest, pout_dbm;
  bit          timed_out = 1'b0;

  antil_cal cal (
    .CLK_REF(clk_ref), .RST_N(rst_n), .PSCLK(psclk), .TARGET(target),
    .SHORT_WIN(1'b0), .WARM(1'b0), .STORED(6'd0), .RECAL(1'b0),
    .B(code), .OSC_EN(osc_en), .PS_EN(ps_en), .INJ_EN(inj_en), .PA_EN(pa_en),
    .DONE(done), .FAIL(fail)
  );

  antil_model #(
`include "antil_model_parameters.svh"
  ) model (
    .B(code), .OSC_EN(osc_en), .INJ_EN(inj_en), .PA_EN(pa_en), .PS_EN(ps_en),
    .RFIN_HZ(carrier_hz), .RFIN_PHASE(0.0), .RFIN_DBM(rfin_dbm), .VDR(vdr),
    .PSCLK(psclk), .OUT_AMPLITUDE(out_amplitude), .OUT_PHASE(out_phase), .OUT_HZ(out_hz)
  );

  always #(0.5e9 / REFERENCE_HZ) clk_ref = ~clk_ref;

  function automatic real wrapped(real angle);
    return angle - 2.0 * 3.14159265358979323846 * $floor((angle + 3.14159265358979323846) /
                                                         (2.0 * 3.14159265358979323846));
  endfunction

  initial begin
    if (!$value$plusargs("carrier_hz=%f", carrier_hz)) $fatal(1, "no +carrier_hz= given");
    if (!$value$plusargs("vdr=%f", vdr)) $fatal(1, "no +vdr= given");
    if (!$value$plusargs("rfin_dbm=%f", rfin_dbm)) $fatal(1, "no +rfin_dbm= given");
    target = $rtoi(carrier_hz * 256.0 / (16.0 * REFERENCE_HZ) + 0.5);
    #100 rst_n = 1'b1;

    fork
      wait (done === 1'b1);
      begin
        #(SEARCH_LIMIT_NS);
        timed_out = 1'b1;
      end
    join_any
    disable fork;
    if (timed_out) begin
      $display("model code %0d done 0 fail %0d pout_dbm nan phase_spread_rad nan", code, fail);
      $finish;
    end

    // phase of OUT against the carrier once injection has pulled the tank in
    #(SETTLE_NS);
    first_phase = out_phase;
    lowest = 0.0;
    highest = 0.0;
    repeat (SAMPLES) begin
      #1;
      offset = wrapped(out_phase - first_phase);
      if (offset < lowest) lowest = offset;
      if (offset > highest) highest = offset;
    end

    if (out_amplitude > 0.0) begin
      pout_dbm = 10.0 * $log10(out_amplitude ** 2 / 100.0 / 1.0e-3);
      $display("model code %0d done %0d fail %0d pout_dbm %.6g phase_spread_rad %.3g", code, done, fail,
               pout_dbm, highest - lowest);
    end else
      $display("model code %0d done %0d fail %0d pout_dbm nan phase_spread_rad %.3g", code, done, fail,
               highest - lowest);
    $finish;
  end

endmodule
