// one vector each way because vlnggen reorders separate ports
module menhir_cosim (
  input  logic [17:0] din,
  output logic [21:0] dout
);

  menhir_logic menhir_logic (
    .ref_clk(din[0]),
    .fb_clk(din[1]),
    .rst_n(din[2]),
    .early(din[3]),
    .count_clk(din[4]),
    .reg_write(din[5]),
    .reg_addr(din[9:6]),
    .reg_wdata(din[17:10]),
    .band(dout[4:0]),
    .fine(dout[10:5]),
    .ratio(dout[15:11]),
    .mmd_rst(dout[16]),
    .locked(dout[17]),
    .tracking(dout[18]),
    .loop_closed(dout[19]),
    .cal_fail(dout[20]),
    .bias_start(dout[21]),
    .reg_rdata()
  );

endmodule
