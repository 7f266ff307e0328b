// trim_sar: phase-method successive-approximation trim of the wigtrim f0 code.
//
// Clocked by ref_sq (the squared 500 kHz reference). A kit flip-flop samples the
// squared bandpass output on each rising reference edge and gives `lead`:
// 1 when the output leads the reference (f0 above the reference), 0 when it lags
// (f0 below: the code must rise). The search is a floor search: each trial bit is
// kept while the output lags, so it ends on the largest c with f0(c) <= fref.
// A last rounding decision drives gm1 and gm3 at c + 1 and gm4 at c, so that
// f0 ~ sqrt(c (c + 1)) lies half a step above c, and keeps c + 1 if the output
// still lags: the result is within half a code step of the reference.
//
// Sequence (reference cycles): reset release passes a 2-flop synchroniser, then
// 8 decisions (bits 6..0, then rounding) of NS = 5 settling cycles and NV = 3
// samples each (majority); DONE rises with the 66th reference edge after
// the release, 2 + 8 x 8 = 66 cycles (limit 96).
// The code changes at a decision edge E0. The phase flip-flop and this logic
// share the clock edge, so the lead read at edge Ej is the sample the
// flip-flop took at E(j-1): the votes read at E(NS+1) .. E(NS+NV) are the
// samples of E(NS) .. E(NS+NV-1), taken NS to NS+NV-1 cycles after the code
// changed, and the deciding (second) vote of a split comes NS+1 cycles after
// it. With tau = Q(32)/pi cycles and Q(32) <= 3.5 at the codes where the
// decision is close (tau <= 1.1 cycles), NS + 1 = 6 cycles is 5.4 tau.
// In reset the code is 64, the first trial, so the filter is defined while the
// supply and rail settle. TRIM_EN is taken only while RST_N is low (a latch
// open during reset); with TRIM_EN = 0 the arrays take CODE_IN with no clock.
// ERR: the result is below 40, or the search ended at 127 still lagging.
`timescale 1ns / 1ps
module trim_sar #(
    parameter int NS = 5,  // settling cycles a decision (see the sequence above)
    parameter int NV = 3   // samples a decision, majority vote (odd)
) (
    input  logic       ref_sq,    // squared reference, the clock
    input  logic       rst_n,     // asynchronous assert, release synchronised to ref_sq
    input  logic       trim_en,   // taken while rst_n is low
    input  logic       lead,      // phase flip-flop: 1 = output leads the reference
    input  logic [6:0] code_in,   // stored f0 code (load path)
    output logic [6:0] code_a,    // gm1 and gm3
    output logic [6:0] code_b,    // gm4
    output logic [6:0] code_out,  // f0 code in use (read path)
    output logic       done,
    output logic       err
);
  localparam int DEC = NS + NV;  // cycles a decision

  // TRIM_EN is sampled only while reset is held: transparent latch.
  logic trim_mode;
  always_latch begin
    if (!rst_n) trim_mode = trim_en;
  end

  // Reset release synchronised to the reference clock.
  logic [1:0] sync;
  always_ff @(posedge ref_sq or negedge rst_n) begin
    if (!rst_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};
  end
  wire run = sync[1] & trim_mode;

  logic [6:0] c;      // accepted bits so far (the floor)
  logic [6:0] trial;  // one-hot trial bit; 0 during the rounding decision
  logic       rnd;    // rounding decision under way
  logic [3:0] cnt;    // cycle within the decision
  logic [1:0] votes;  // lead samples counted so far
  logic       busy;

  wire [6:0] code_trial = c | trial;
  wire       at_top = (c == 7'd127);
  // third sample arrives with the deciding edge
  wire [1:0] votes_now = votes + {1'b0, lead};
  wire       lags = (votes_now < 2'((NV + 1) / 2));  // majority says lag

  always_ff @(posedge ref_sq or negedge rst_n) begin
    if (!rst_n) begin
      c <= 7'd0;
      trial <= 7'b1000000;
      rnd <= 1'b0;
      cnt <= 4'd0;
      votes <= 2'd0;
      busy <= 1'b1;
      done <= 1'b0;
      err <= 1'b0;
    end else if (run && busy) begin
      if (cnt == 4'(DEC - 1)) begin
        cnt <= 4'd0;
        votes <= 2'd0;
        if (!rnd) begin
          // bit decision: keep the trial bit while the output lags
          if (lags) c <= c | trial;
          trial <= trial >> 1;
          if (trial == 7'b0000001) rnd <= 1'b1;
        end else begin
          // rounding decision: c + 1 if the output still lags at sqrt(c (c+1))
          busy <= 1'b0;
          done <= 1'b1;
          if (lags && !at_top) begin
            c <= c + 7'd1;
            err <= ((c + 7'd1) < 7'd40);
          end else begin
            err <= (c < 7'd40) || (at_top && lags);
          end
        end
      end else begin
        cnt <= cnt + 4'd1;
        if (cnt >= 4'(NS)) votes <= votes_now;
      end
    end
  end

  // Code to the arrays. Load mode: CODE_IN, combinational, no clock needed.
  always_comb begin
    if (!trim_mode) begin
      code_a = code_in;
      code_b = code_in;
    end else if (busy && rnd) begin
      code_a = at_top ? c : c + 7'd1;
      code_b = c;
    end else if (busy) begin
      code_a = code_trial;
      code_b = code_trial;
    end else begin
      code_a = c;
      code_b = c;
    end
  end
  assign code_out = code_b;

endmodule
