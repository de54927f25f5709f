`timescale 1ns / 1ps

module frivga_ctrl_cosim (
  input  wire range,
  input  wire step1,
  input  wire step0,
  input  wire pd,
  output wire tap0,
  output wire tap1,
  output wire tap2,
  output wire tap3,
  output wire tap4,
  output wire tap5,
  output wire tap6,
  output wire tap0_n,
  output wire tap1_n,
  output wire tap2_n,
  output wire tap3_n,
  output wire tap4_n,
  output wire tap5_n,
  output wire tap6_n,
  output wire cc_high,
  output wire cc_high_n,
  output wire cc_low,
  output wire cc_low_n,
  output wire power_down,
  output wire power_down_n
);

  frivga_ctrl ctrl (
    .range(range),
    .step({step1, step0}),
    .pd(pd),
    .tap({tap6, tap5, tap4, tap3, tap2, tap1, tap0}),
    .tap_n({tap6_n, tap5_n, tap4_n, tap3_n, tap2_n, tap1_n, tap0_n}),
    .cc_high(cc_high),
    .cc_high_n(cc_high_n),
    .cc_low(cc_low),
    .cc_low_n(cc_low_n),
    .power_down(power_down),
    .power_down_n(power_down_n)
  );

endmodule
