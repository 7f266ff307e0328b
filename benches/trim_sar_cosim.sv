// trim_sar_cosim: trim_sar with one input vector and one output vector, the
// form that ngspice's d_cosim (Icarus, simulation = "ivlng") maps port by port.
// d_cosim maps the first node of a bracketed vector to its most significant bit,
// so decks list these from the top bit down.
// in  = {code_in[6:0], lead, trim_en, rst_n, ref_sq}
// out = {err, done, code_out[6:0], code_b[6:0], code_a[6:0]}
// NS is passed to the logic. The tester always sets it (-P): to the value it
// reads from rtl/trim_sar.sv, or to the first cut's 7 for its reference
// settings; the default below is not used by any bench.
// RST_CODE: the code the logic holds in reset. d_cosim posts no output in the
// operating point, where every output node of the logic reads 0 (code 0, all
// gm1/gm3/gm4 units off), and the logic's reset code reaches the circuit only
// at the first time step. The bits set in RST_CODE therefore cross the
// boundary inverted on all three code buses, and the deck inverts them back
// (d_inverter): the operating point then holds the reset code, as the
// silicon does while RST_N is low. 0 (the default) inverts nothing.
`timescale 1ns / 1ps
module trim_sar_cosim #(
    parameter int NS = 7,
    parameter int RST_CODE = 0
) (
    input  logic [10:0] din,
    output logic [22:0] dout
);
  logic [22:0] d;
  localparam logic [6:0] R = 7'(RST_CODE);
  trim_sar #(
      .NS(NS)
  ) u_sar (
      .ref_sq  (din[0]),
      .rst_n   (din[1]),
      .trim_en (din[2]),
      .lead    (din[3]),
      .code_in (din[10:4]),
      .code_a  (d[6:0]),
      .code_b  (d[13:7]),
      .code_out(d[20:14]),
      .done    (d[21]),
      .err     (d[22])
  );
  assign dout = d ^ {2'b00, R, R, R};
endmodule
