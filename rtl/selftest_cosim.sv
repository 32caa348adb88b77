// Sequencer wrapper with one input and one output vector for d_cosim.

`timescale 1ps/1ps

module selftest_cosim (
  input  logic [14:0] din,  // lim_hi, lim_lo, cmp, test, en, rst_n, clk
  output logic [21:0] dout  // range, fail, pass, done, gain, code, strobe ... en_bias
);

  // The ivlng shim maps the first element of a d_cosim port list to the
  // most significant bit of the vector, so the deck lists din[14] first.
  selftest_seq sequencer (
    .clk     (din[0]),
    .rst_n   (din[1]),
    .en      (din[2]),
    .test    (din[3]),
    .cmp     (din[4]),
    .lim_lo  (din[9:5]),
    .lim_hi  (din[14:10]),
    .en_bias (dout[0]),
    .en_lna  (dout[1]),
    .en_st   (dout[2]),
    .en_sb   (dout[3]),
    .en_term (dout[4]),
    .en_det  (dout[5]),
    .az      (dout[6]),
    .strobe  (dout[7]),
    .code    (dout[12:8]),
    .gain    (dout[17:13]),
    .done    (dout[18]),
    .pass    (dout[19]),
    .fail    (dout[20]),
    .range   (dout[21])
  );

endmodule
