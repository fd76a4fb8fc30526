// One input and one output vector for d_cosim, whose Verilator shim reorders separate ports.

`timescale 1ns / 1ps

module mt_cal_cosim (
    input  logic [5:0]  pins_in,
    output logic [16:0] pins_out
);

    mt_cal calibration (
        .clk         (pins_in[5]),
        .rst_n       (pins_in[4]),
        .bias_ok     (pins_in[3]),
        .slicer      (pins_in[2]),
        .level       (pins_in[1:0]),
        .mute        (pins_out[16]),
        .done        (pins_out[15]),
        .tie         (pins_out[14]),
        .code        (pins_out[13:8]),
        .round       (pins_out[7]),
        .ratio       (pins_out[6:1]),
        .ratio_round (pins_out[0])
    );

endmodule
