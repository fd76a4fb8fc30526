// One input and one output vector for d_cosim, whose Verilator shim reorders separate ports.

`timescale 1ns / 1ps

module mt_cal_cosim (
    input  logic [5:0] pins_in,
    output logic [8:0] pins_out
);

    mt_cal calibration (
        .clk     (pins_in[5]),
        .rst_n   (pins_in[4]),
        .bias_ok (pins_in[3]),
        .slicer  (pins_in[2]),
        .level   (pins_in[1:0]),
        .mute    (pins_out[8]),
        .done    (pins_out[7]),
        .code    (pins_out[6:1]),
        .round   (pins_out[0])
    );

endmodule
