// Deliberately broken source for the runner tests
module mt_cal (input logic clk
endmodule
