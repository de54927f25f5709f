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

  // tap select, L3 and H0 share tap 3
  always_comb begin
    unique case ({range, step})
      3'd0:    tap = 7'b000_0001;
      3'd1:    tap = 7'b000_0010;
      3'd2:    tap = 7'b000_0100;
      3'd3:    tap = 7'b000_1000;
      3'd4:    tap = 7'b000_1000;
      3'd5:    tap = 7'b001_0000;
      3'd6:    tap = 7'b010_0000;
      default: tap = 7'b100_0000;
    endcase
  end

  assign tap_n = ~tap;

  // range selects
  assign cc_high   = range;
  assign cc_high_n = ~range;
  assign cc_low    = ~range;
  assign cc_low_n  = range;

  // the selects above ignore pd, so they are already decoded at wake-up
  assign power_down   = pd;
  assign power_down_n = ~pd;

endmodule
