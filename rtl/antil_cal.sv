module antil_cal (
  input  logic        CLK_REF,
  input  logic        RST_N,
  input  logic        PSCLK,
  input  logic [10:0] TARGET,
  input  logic        SHORT_WIN,
  input  logic        WARM,
  input  logic [5:0]  STORED,
  input  logic        RECAL,
  output logic [5:0]  B,
  output logic        OSC_EN,
  output logic        PS_EN,
  output logic        INJ_EN,
  output logic        PA_EN,
  output logic        DONE,
  output logic        FAIL
);

  typedef enum logic [2:0] {START, SETTLE, WINDOW, HOLD, FINISHED} state_t;

  state_t      state;
  logic [7:0]  timer;
  logic [5:0]  trial;
  logic [10:0] target;
  logic        short_window;
  logic        retry;
  logic        recounting;
  logic        failed;
  logic        seen;
  logic        gate;

  logic [1:0]  ref_release;
  logic [1:0]  psclk_release;
  logic        ref_reset_n;
  logic        psclk_reset_n;

  logic [2:0]  gate_pipe;
  logic [10:0] count;
  logic [2:0]  echo_pipe;
  logic [2:0]  recal_pipe;

  logic        echo_rise;
  logic        recal_rise;
  logic        found;
  logic        keep;
  logic        near;
  logic [16:0] scaled;

  // reset release
  always_ff @(posedge CLK_REF or negedge RST_N)
    if (!RST_N) ref_release <= '0;
    else ref_release <= {ref_release[0], 1'b1};

  always_ff @(posedge PSCLK or negedge RST_N)
    if (!RST_N) psclk_release <= '0;
    else psclk_release <= {psclk_release[0], 1'b1};

  assign ref_reset_n = ref_release[1];
  assign psclk_reset_n = psclk_release[1];

  // edge counter
  // the count restarts on the first edge that sees the gate, so no clear has
  // to cross from the reference domain, and it saturates rather than wrap
  always_ff @(posedge PSCLK or negedge psclk_reset_n)
    if (!psclk_reset_n) begin
      gate_pipe <= '0;
      count <= '0;
    end else begin
      gate_pipe <= {gate_pipe[1:0], gate};
      if (gate_pipe[1] && !gate_pipe[2]) count <= 11'd1;
      else if (gate_pipe[1] && count != '1) count <= count + 1'b1;
    end

  // gate echo and recal edge
  always_ff @(posedge CLK_REF or negedge ref_reset_n)
    if (!ref_reset_n) begin
      echo_pipe <= '0;
      recal_pipe <= '0;
    end else begin
      echo_pipe <= {echo_pipe[1:0], gate_pipe[2]};
      recal_pipe <= {recal_pipe[1:0], RECAL};
    end

  assign echo_rise = echo_pipe[1] && !echo_pipe[2];
  assign recal_rise = recal_pipe[1] && !recal_pipe[2];

  // comparisons
  // a window counts only if its gate echo both rose and fell again before
  // the count is read, so a PSCLK that stops at any point is caught even
  // though count keeps its last value. the fall needs 3 PSCLK periods within
  // 2 reference cycles, which holds above 40 MHz
  assign found = (seen || echo_rise) && !echo_pipe[1];
  assign scaled = short_window ? {count, 6'd0} : {6'd0, count};
  assign keep = scaled + 17'd2 >= {6'd0, target};
  // 8 counts is still reachable by a die inside the centre error row, because
  // the window quantises to 1.5 counts, so the recount trips at 9
  assign near = count + 12'd8 >= target && count <= target + 12'd8;

  // sequencer
  always_ff @(posedge CLK_REF or negedge ref_reset_n)
    if (!ref_reset_n) begin
      state <= START;
      timer <= '0;
      trial <= '0;
      B <= '0;
      target <= '0;
      short_window <= 1'b0;
      retry <= 1'b0;
      recounting <= 1'b0;
      failed <= 1'b0;
      seen <= 1'b0;
      gate <= 1'b0;
    end else begin
      case (state)
        START: begin
          if (timer == 8'd0) begin
            target <= TARGET;
            short_window <= SHORT_WIN;
            retry <= WARM;
            trial <= WARM ? 6'b000001 : 6'b100000;
            B <= WARM ? {STORED[5:1], 1'b0} : 6'd0;
            recounting <= 1'b0;
            failed <= 1'b0;
          end

          // 6 cycles cover the oscillator's start-up
          if (timer == 8'd5) begin
            timer <= '0;
            B <= B | trial;
            state <= SETTLE;
          end else
            timer <= timer + 1'b1;
        end

        SETTLE: begin
          seen <= 1'b0;
          if (timer == 8'd1) begin
            timer <= '0;
            gate <= 1'b1;
            state <= WINDOW;
          end else
            timer <= timer + 1'b1;
        end

        WINDOW: begin
          if (echo_rise) seen <= 1'b1;
          if (timer == (short_window ? 8'd3 : 8'd255)) begin
            timer <= '0;
            gate <= 1'b0;
            state <= HOLD;
          end else
            timer <= timer + 1'b1;
        end

        HOLD: begin
          if (echo_rise) seen <= 1'b1;
          if (timer == 8'd2) begin
            timer <= '0;
            if (!found) begin
              failed <= 1'b1;
              state <= FINISHED;
            end else if (recounting) begin
              if (near)
                state <= FINISHED;
              else if (retry) begin
                retry <= 1'b0;
                recounting <= 1'b0;
                trial <= 6'b100000;
                B <= 6'b100000;
                state <= SETTLE;
              end else begin
                failed <= 1'b1;
                state <= FINISHED;
              end
            end else begin
              B <= (keep ? B : B & ~trial) | (trial >> 1);
              trial <= trial >> 1;
              if (!trial[0])
                state <= SETTLE;
              else if (short_window)
                state <= FINISHED;
              else begin
                recounting <= 1'b1;
                state <= SETTLE;
              end
            end
          end else
            timer <= timer + 1'b1;
        end

        FINISHED:
          if (recal_rise) begin
            timer <= '0;
            state <= START;
          end

        default: state <= START;
      endcase
    end

  // enables
  always_ff @(posedge CLK_REF or negedge ref_reset_n)
    if (!ref_reset_n) begin
      OSC_EN <= 1'b0;
      PS_EN <= 1'b0;
      INJ_EN <= 1'b0;
      PA_EN <= 1'b0;
      DONE <= 1'b0;
      FAIL <= 1'b0;
    end else begin
      OSC_EN <= 1'b1;
      PS_EN <= state != FINISHED;
      INJ_EN <= state == FINISHED && !failed;
      PA_EN <= state == FINISHED && !failed;
      DONE <= state == FINISHED;
      FAIL <= state == FINISHED && failed;
    end

endmodule
