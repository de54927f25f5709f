`timescale 1ns / 1ps

module frivga_ctrl (
  input  logic       range,
  input  logic [1:0] step,
  input  logic       pd,
  output logic [6:0] tap,
  output logic [6:0] tap_n,
  output logic       cc_high,
  output logic       cc_high_n,
  output logic       cc_low,
  output logic       cc_low_n,
  output logic       power_down,
  output logic       power_down_n
);

  // power-down holds code L0 ahead of the decode, so every select is known
  // while pd is asserted, whatever range and step are. Both Cc selects are
  // low in power-down: a switch that turns on at release lifts the outputs,
  // where one that turns off would pull them down with the drivers.
  logic [2:0] code;

  assign code = pd ? 3'd0 : {range, step};

  // tap select, L3 and H0 share tap 3; equality keeps an unknown code unknown
  assign tap[0] = code == 3'd0;
  assign tap[1] = code == 3'd1;
  assign tap[2] = code == 3'd2;
  assign tap[3] = code == 3'd3 || code == 3'd4;
  assign tap[4] = code == 3'd5;
  assign tap[5] = code == 3'd6;
  assign tap[6] = code == 3'd7;

  assign tap_n = ~tap;

  // range selects
  assign cc_high   = code[2];
  assign cc_high_n = ~code[2];
  assign cc_low    = ~pd & ~code[2];
  assign cc_low_n  = pd | code[2];

  assign power_down   = pd;
  assign power_down_n = ~pd;

endmodule
