// one vector each way because vlnggen reorders separate ports
module menhir_cosim (
  input  logic [14:0] din,
  output logic [19:0] dout
);

  menhir_logic menhir_logic (
    .ref_clk(din[0]),
    .fb_clk(din[1]),
    .rst_n(din[2]),
    .early(din[3]),
    .preset_band(din[8:4]),
    .preset_fine(din[14:9]),
    .band(dout[4:0]),
    .fine(dout[10:5]),
    .ratio(dout[15:11]),
    .mmd_rst(dout[16]),
    .locked(dout[17]),
    .tracking(dout[18]),
    .loop_closed(dout[19])
  );

endmodule
