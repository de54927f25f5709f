`timescale 1ns / 1ps

module frivga_ctrl_reset_tb;

  logic       range;
  logic [1:0] step;
  logic       pd;
  logic [6:0] tap, tap_n;
  logic       cc_high, cc_high_n, cc_low, cc_low_n, power_down, power_down_n;

  frivga_ctrl dut (.*);

  wire [19:0] outputs = {tap, tap_n, cc_high, cc_high_n, cc_low, cc_low_n, power_down, power_down_n};

  // pd is asserted from time 0 while range and step are left unknown
  initial begin
    pd = 1'b1;
    range = 1'bx;
    step = 2'bxx;
    #20 $display("asserted %b", outputs);

    pd = 1'b0;
    #20 $display("released %b", outputs);
    $finish;
  end

endmodule
