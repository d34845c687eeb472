`timescale 1ns/1fs

module antil_model #(
  // tuning: frequency = F_CODE0 / sqrt(1 + s + CURVATURE s^2), s the sum of the set bits' shares
  parameter real F_CODE0 = 0.0,
  parameter real SHARE0 = 0.0,
  parameter real SHARE1 = 0.0,
  parameter real SHARE2 = 0.0,
  parameter real SHARE3 = 0.0,
  parameter real SHARE4 = 0.0,
  parameter real SHARE5 = 0.0,
  parameter real CURVATURE = 0.0,

  // one-sided lock range at PIN_DBM, scaled by the carrier amplitude ** LOCK_EXPONENT
  parameter real LOCK_HZ = 0.0,
  parameter real LOCK_EXPONENT = 1.0,

  // output peak into 50 ohm = AMPLITUDE_SLOPE (VDR - KNEE_V)
  parameter real AMPLITUDE_SLOPE = 0.0,
  parameter real KNEE_V = 0.0,
  parameter real OUT_PHASE_RAD = 0.0,

  // supplies while transmitting
  parameter real DRAIN_OFFSET_A = 0.0,
  parameter real DRAIN_SLOPE = 0.0,
  parameter real CORE_POWER_W = 0.0,
  parameter real PREDRIVER_POWER_W = 0.0,
  parameter real PIN_DBM = -6.0,

  parameter real STEP_NS = 0.1,
  parameter real OUTPUT_NS = 1.0,
  parameter real IDLE_NS = 1.0e3
) (
  input  logic [5:0] B,
  input  logic       OSC_EN,
  input  logic       INJ_EN,
  input  logic       PA_EN,
  input  logic       PS_EN,
  input  real        RFIN_HZ,
  input  real        RFIN_PHASE,
  input  real        RFIN_DBM,
  input  real        VDR,
  output logic       PSCLK,
  output real        OUT_AMPLITUDE,
  output real        OUT_PHASE,
  output real        OUT_HZ
);

  localparam real PI = 3.14159265358979323846;
  localparam real LOAD_OHM = 50.0;
  localparam real PRESCALE_HALF = 8.0;
  // delays round to the femtosecond, so a step meant to end on an edge can
  // end a hair before it
  localparam real EDGE_CYCLES = 1.0e-4;

  // input ranges
  // the output is fitted at 0.8 and 0.9 V and the lock exponent at -12 and
  // -6 dBm, so both ranges stop a little beyond their fitted points
  localparam real VDR_MAX = 0.95;
  localparam real RFIN_MIN_DBM = -13.0;
  localparam real RFIN_MAX_DBM = -5.0;
  // a tenth beyond an end code is outside the tank's bandwidth (8% at Q 12)
  localparam real CARRIER_MARGIN = 0.1;
  // checked 1 fs after a change, once inputs set together have all settled
  localparam real CHECK_NS = 1.0e-6;

  real  tuning [0:63];
  real  oscillator;
  real  carrier;
  real  lock_hz = LOCK_HZ;
  real  lowest_hz;
  real  highest_hz;
  bit   warned = 1'b0;
  logic wake = 1'b0;

  function automatic real share(int code);
    real sum = 0.0;
    if (code & 1)  sum += SHARE0;
    if (code & 2)  sum += SHARE1;
    if (code & 4)  sum += SHARE2;
    if (code & 8)  sum += SHARE3;
    if (code & 16) sum += SHARE4;
    if (code & 32) sum += SHARE5;
    return sum;
  endfunction

  function automatic real free_hz(int code);
    return tuning[code];
  endfunction

  // class-E output and supplies
  function automatic real amplitude_v(real vdr);
    return vdr > KNEE_V ? AMPLITUDE_SLOPE * (vdr - KNEE_V) : 0.0;
  endfunction

  function automatic real pout_w(real vdr);
    return amplitude_v(vdr) ** 2 / (2.0 * LOAD_OHM);
  endfunction

  function automatic real pdc_w(real vdr);
    return CORE_POWER_W + PREDRIVER_POWER_W + vdr * (DRAIN_OFFSET_A + DRAIN_SLOPE * vdr);
  endfunction

  function automatic real pae_pct(real vdr);
    return 100.0 * (pout_w(vdr) - 1.0e-3 * 10.0 ** (RFIN_DBM / 10.0)) / pdc_w(vdr);
  endfunction

  initial begin
    if (!(F_CODE0 > 0.0) || !(LOCK_HZ > 0.0) || !(AMPLITUDE_SLOPE > 0.0))
      $fatal(1, "antil_model needs fitted parameters from the model bench");
    // infinity minus itself is not a number
    if (!(LOCK_EXPONENT > 0.0) || LOCK_EXPONENT - LOCK_EXPONENT != 0.0)
      $fatal(1, "antil_model: LOCK_EXPONENT %g is not a positive finite exponent", LOCK_EXPONENT);
    if (!(PIN_DBM >= RFIN_MIN_DBM && PIN_DBM <= RFIN_MAX_DBM))
      $fatal(1, "antil_model: PIN_DBM %g lies outside %0.0f to %0.0f dBm", PIN_DBM, RFIN_MIN_DBM, RFIN_MAX_DBM);
    for (int code = 0; code < 64; code++)
      tuning[code] = F_CODE0 / $sqrt(1.0 + share(code) + CURVATURE * share(code) ** 2);
    lowest_hz = tuning[0];
    highest_hz = tuning[0];
    for (int code = 1; code < 64; code++) begin
      if (tuning[code] < lowest_hz) lowest_hz = tuning[code];
      if (tuning[code] > highest_hz) highest_hz = tuning[code];
    end
  end

  // input checks
  task automatic check_inputs;
    if (VDR != VDR)
      $fatal(1, "antil_model: VDR is not a number");
    if (VDR < 0.0)
      $fatal(1, "antil_model: VDR of %g V is negative, and the drain supply runs from 0 V (off) to %0.2f V", VDR,
             VDR_MAX);
    if (VDR > VDR_MAX)
      $fatal(1, "antil_model: VDR of %g V lies above %0.2f V, the output stage's fit at 0.8 and 0.9 V plus 50 mV",
             VDR, VDR_MAX);

    if (RFIN_HZ != RFIN_HZ)
      $fatal(1, "antil_model: RFIN_HZ is not a number (0 means no carrier)");
    if (RFIN_HZ < 0.0)
      $fatal(1, "antil_model: RFIN_HZ of %g Hz is negative (0 means no carrier)", RFIN_HZ);
    if (RFIN_HZ > 0.0 && (RFIN_HZ < (1.0 - CARRIER_MARGIN) * lowest_hz ||
                          RFIN_HZ > (1.0 + CARRIER_MARGIN) * highest_hz))
      $fatal(1, "antil_model: a carrier at %g Hz lies more than %0.0f%% beyond the tuning range of %.4f to %.4f GHz",
             RFIN_HZ, 100.0 * CARRIER_MARGIN, lowest_hz / 1.0e9, highest_hz / 1.0e9);

    // level only with a carrier
    if (RFIN_HZ > 0.0) begin
      if (!(RFIN_DBM >= RFIN_MIN_DBM && RFIN_DBM <= RFIN_MAX_DBM))
        $fatal(1, {"antil_model: RFIN_DBM of %g dBm lies outside %0.0f to %0.0f dBm, ",
                   "the lock fit at -12 and -6 dBm plus 1 dB"}, RFIN_DBM, RFIN_MIN_DBM, RFIN_MAX_DBM);
      lock_hz = LOCK_HZ * 10.0 ** (LOCK_EXPONENT * (RFIN_DBM - PIN_DBM) / 20.0);
    end

    if (PA_EN === 1'b1 && OSC_EN !== 1'b1 && !warned) begin
      warned = 1'b1;
      $warning({"antil_model: PA_EN is high while OSC_EN is low, ",
                "so the activity detector keeps the output stage off and OUT stays at 0 V"});
    end
  endtask

  initial begin
    #(CHECK_NS);
    forever begin
      check_inputs();
      @(VDR or RFIN_HZ or RFIN_DBM or PA_EN or OSC_EN);
      #(CHECK_NS);
    end
  end

  always @(B or OSC_EN or INJ_EN or PA_EN or PS_EN or RFIN_HZ or RFIN_PHASE or VDR)
    wake = ~wake;

  // phases in cycles, advanced one step at a time
  // without injection a step ends exactly on the next prescaler edge, so the
  // count of a window is exact. with injection the phase is integrated in
  // fixed steps and an edge lands up to one step late. an input that changes
  // inside a step takes effect at its end, and only an idle wait ends early.
  // a step without injection takes no math system function, because each
  // call costs Icarus more than the rest of the step
  initial begin
    real    last;
    real    span;
    real    step;
    real    free;
    real    phi;
    real    cycles;
    real    detune, pull;
    real    k1, k2, k3, k4;
    longint half;
    bit     run;
    bit     inject;
    bit     count;
    bit     to_edge;

    oscillator = 0.0;
    carrier = 0.0;
    half = 0;
    PSCLK = 1'b0;
    OUT_AMPLITUDE = 0.0;
    OUT_PHASE = 0.0;
    OUT_HZ = 0.0;
    #0;

    forever begin
      run = OSC_EN === 1'b1 && ^B !== 1'bx;
      inject = run && INJ_EN === 1'b1 && RFIN_HZ > 0.0;
      count = run && PS_EN === 1'b1;
      free = run ? tuning[B] : 0.0;
      to_edge = 1'b0;
      if (inject)
        step = STEP_NS;
      else if (count) begin
        step = ((half + 1) * PRESCALE_HALF - oscillator) / free * 1.0e9;
        to_edge = 1'b1;
      end else
        step = IDLE_NS;
      if (run && (PA_EN === 1'b1 || INJ_EN === 1'b1) && step > OUTPUT_NS) begin
        step = OUTPUT_NS;
        to_edge = 1'b0;
      end

      last = $realtime;
      if (step < IDLE_NS)
        #(step);
      else begin
        fork
          #(step);
          @(wake);
        join_any
        disable fork;
      end
      span = ($realtime - last) * 1.0e-9;

      if (inject) begin
        // adler: d(phi)/dt = 2 pi (f_free - f_inj) - 2 pi f_lock sin(phi)
        phi = 2.0 * PI * (oscillator - carrier) - RFIN_PHASE;
        detune = 2.0 * PI * (free - RFIN_HZ);
        pull = 2.0 * PI * lock_hz;
        k1 = detune - pull * $sin(phi);
        k2 = detune - pull * $sin(phi + 0.5 * span * k1);
        k3 = detune - pull * $sin(phi + 0.5 * span * k2);
        k4 = detune - pull * $sin(phi + span * k3);
        phi += span * (k1 + 2.0 * k2 + 2.0 * k3 + k4) / 6.0;
        carrier += RFIN_HZ * span;
        oscillator = carrier + (phi + RFIN_PHASE) / (2.0 * PI);
        OUT_HZ = free - lock_hz * $sin(phi);
      end else begin
        oscillator += free * span;
        carrier += RFIN_HZ * span;
        OUT_HZ = free;
      end

      // half periods passed, floor(x) taken as the rounded x - 0.5
      if (to_edge) begin
        half += 1;
        oscillator = half * PRESCALE_HALF;
      end else
        half = longint'(oscillator / PRESCALE_HALF + EDGE_CYCLES - 0.5);

      run = OSC_EN === 1'b1 && ^B !== 1'bx;
      PSCLK = run && PS_EN === 1'b1 && half[0];
      OUT_AMPLITUDE = run && PA_EN === 1'b1 ? amplitude_v(VDR) : 0.0;
      cycles = oscillator - carrier + (OUT_PHASE_RAD - RFIN_PHASE) / (2.0 * PI);
      OUT_PHASE = 2.0 * PI * (cycles - longint'(cycles));
    end
  end

endmodule
