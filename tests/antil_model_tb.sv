`timescale 1ns/1fs

module antil_model_tb;

  localparam real PI = 3.14159265358979323846;

  logic [5:0] code = '0;
  logic       osc_en = 1'b0;
  logic       inj_en = 1'b0;
  logic       pa_en = 1'b0;
  logic       ps_en = 1'b0;
  real        carrier_hz = 0.0;
  real        carrier_phase = 0.0;
  real        carrier_dbm = -6.0;
  real        drain_v = 0.8;
  wire        psclk;
  real        amplitude;
  real        phase;
  real        frequency;

`ifdef BARE
  antil_model model (
`else
  antil_model #(
`include "antil_parameters.svh"
  ) model (
`endif
    .B(code), .OSC_EN(osc_en), .INJ_EN(inj_en), .PA_EN(pa_en), .PS_EN(ps_en),
    .RFIN_HZ(carrier_hz), .RFIN_PHASE(carrier_phase), .RFIN_DBM(carrier_dbm), .VDR(drain_v),
    .PSCLK(psclk), .OUT_AMPLITUDE(amplitude), .OUT_PHASE(phase), .OUT_HZ(frequency)
  );

  string test_case = "";
  int    value_code = 0;
  int    prescaler = 1;
  real   detuning = 0.0;
  real   window_ns = 1000.0;
  real   settle_ns = 200.0;
  real   step_vdr = -1.0;
  int    edges = 0;
  bit    counting = 1'b0;
  real   unwrapped = 0.0;
  real   last_phase = 0.0;
  bit    tracking = 1'b0;

  always @(posedge psclk) if (counting) edges++;

  // unwrapped phase, from every step of the model
  always @(phase) if (tracking) begin
    unwrapped += phase - last_phase - 2.0 * PI * $floor((phase - last_phase + PI) / (2.0 * PI));
    last_phase = phase;
  end

  initial begin
    void'($value$plusargs("case=%s", test_case));
    void'($value$plusargs("code=%d", value_code));
    void'($value$plusargs("prescaler=%d", prescaler));
    void'($value$plusargs("detuning=%f", detuning));
    void'($value$plusargs("window=%f", window_ns));
    void'($value$plusargs("vdr=%f", drain_v));
    void'($value$plusargs("dbm=%f", carrier_dbm));
    void'($value$plusargs("carrier=%f", carrier_hz));
    void'($value$plusargs("step_vdr=%f", step_vdr));
    code = value_code;
    #1;

    // prescaler edges over a window
    if (test_case == "count") begin
      osc_en = 1'b1;
      ps_en = prescaler != 0;
      #100;
      counting = 1'b1;
      #(window_ns);
      counting = 1'b0;
      $display("edges = %0d", edges);

    // detuning is free-running minus carrier
    end else if (test_case == "lock" || test_case == "slip") begin
      osc_en = 1'b1;
      carrier_hz = model.free_hz(value_code) - detuning;
      inj_en = 1'b1;
      #(settle_ns);
      last_phase = phase;
      unwrapped = 0.0;
      tracking = 1'b1;
      #(window_ns);
      tracking = 1'b0;
      $display("phase = %.9f", phase);
      $display("frequency = %.6f", frequency);
      $display("carrier = %.6f", carrier_hz);
      $display("phase_turns = %.6f", unwrapped / (2.0 * PI));

    end else if (test_case == "power") begin
      osc_en = 1'b1;
      carrier_hz = model.free_hz(value_code);
      inj_en = 1'b1;
      pa_en = 1'b1;
      #20;
      $display("amplitude = %.9f", amplitude);
      $display("pout = %.9e", model.pout_w(drain_v));
      $display("pdc = %.9e", model.pdc_w(drain_v));
      $display("pae = %.6f", model.pae_pct(drain_v));
      pa_en = 1'b0;
      #20;
      $display("amplitude_disabled = %.9f", amplitude);
      pa_en = 1'b1;
      osc_en = 1'b0;
      #20;
      $display("amplitude_stopped = %.9f", amplitude);
      osc_en = 1'b1;
      #20;
      osc_en = 1'b0;
      #20;
      $display("amplitude_stopped_again = %.9f", amplitude);

    // inputs as given, then a later drain step when asked
    end else if (test_case == "inputs") begin
      osc_en = 1'b1;
      inj_en = carrier_hz > 0.0;
      pa_en = 1'b1;
      #50;
      if (step_vdr >= 0.0) begin
        drain_v = step_vdr;
        #50;
      end
      $display("amplitude = %.9f", amplitude);
      $display("lock_hz = %.6f", model.lock_hz);
      $display("ran = 1");

    end else
      $fatal(1, "unknown case '%s'", test_case);
    $finish;
  end

endmodule
