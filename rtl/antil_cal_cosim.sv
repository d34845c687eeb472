`timescale 1ns/1ps

// two vectors, because vlnggen reorders named ports. the first node of each
// bracket in the d_cosim instance is the top bit
module antil_cal_cosim (
  input  logic [22:0] inputs,
  output logic [11:0] outputs
);

  antil_cal calibration (
    .CLK_REF   (inputs[22]),
    .RST_N     (inputs[21]),
    .PSCLK     (inputs[20]),
    .TARGET    (inputs[19:9]),
    .SHORT_WIN (inputs[8]),
    .WARM      (inputs[7]),
    .STORED    (inputs[6:1]),
    .RECAL     (inputs[0]),
    .B         (outputs[11:6]),
    .OSC_EN    (outputs[5]),
    .PS_EN     (outputs[4]),
    .INJ_EN    (outputs[3]),
    .PA_EN     (outputs[2]),
    .DONE      (outputs[1]),
    .FAIL      (outputs[0])
  );

endmodule
