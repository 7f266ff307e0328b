// trim_sar_cosim: trim_sar with one input vector and one output vector, the
// form that ngspice's d_cosim (Icarus, simulation = "ivlng") maps port by port.
// d_cosim maps the first node of a bracketed vector to its most significant bit,
// so decks list these from the top bit down.
// in  = {code_in[6:0], lead, trim_en, rst_n, ref_sq}
// out = {err, done, code_out[6:0], code_b[6:0], code_a[6:0]}
// NS is passed to the logic. The tester always sets it (-P): to the value it
// reads from rtl/trim_sar.sv, or to the first cut's 7 for its reference
// settings; the default below is not used by any bench.
`timescale 1ns / 1ps
module trim_sar_cosim #(
    parameter int NS = 7
) (
    input  logic [10:0] din,
    output logic [22:0] dout
);
  trim_sar #(
      .NS(NS)
  ) u_sar (
      .ref_sq  (din[0]),
      .rst_n   (din[1]),
      .trim_en (din[2]),
      .lead    (din[3]),
      .code_in (din[10:4]),
      .code_a  (dout[6:0]),
      .code_b  (dout[13:7]),
      .code_out(dout[20:14]),
      .done    (dout[21]),
      .err     (dout[22])
  );
endmodule
