// wigtrim_model: real-number model of the wigtrim filter, its two comparators,
// the phase flip-flop and the trim loop (rtl/trim_sar.sv itself).
//
// Voltages are differential (p - n); capacitances, conductances and gm are per
// side, so each node obeys the per-side equation with differential voltages.
// Every transconductor inverts each side; gm1 and gm4 are crossed, gm3 straight:
//
//   pins  Cin dVp/dt = (vin - Vp) / Rs                        (1 kohm a side)
//   V1    C1d dV1/dt = i1 + i4 - G1 V1 - (V1 - M1) / R1       (bandpass node)
//         C1m dM1/dt = (V1 - M1) / R1                         (MIM bank behind its rppd)
//   V2    C2d dV2/dt = -i3 - G2 V2 - (V2 - M2) / R2
//         C2m dM2/dt = (V2 - M2) / R2
//   tau di1/dt = gm1 Vp f(Vp) - i1,  tau di3/dt = gm3 V1 f(V1) - i3,
//   tau di4/dt = gm4 V2 f(V2) - i4                            (excess phase: a pole)
//   f(x) = 1 + ls3 x^2                                        (large-signal gm)
//
// so that, small-signal and with tau = 0, R = 0:
//   H(s) = V1 / Vp = gm1 C2 s / (s^2 C1 C2 + s C2 G1 + gm3 gm4).
// gm1 and gm3 follow code_a, gm4 code_b, gm2 (inside G1, with V1's output
// conductances) QCODE; each is the sum of its on bits' gm. Each node's direct
// capacitance is its value with every bit off plus, per on bit, the extra
// capacitance of that bit's units when on (an on unit's gate holds about four
// times an off unit's charge), so f0 is not proportional to the code.
// Comparator A squares the pins (Vp), B the node V1: each output changes a
// delay after its input crosses the comparator's offset (crossing time
// interpolated inside the step). The phase flip-flop samples B's output on the
// rising edge of A's. The logic (rtl/trim_sar.sv, default NS and NV) is
// clocked by A's output and drives code_a and code_b.
//
// Parameters: read at time 0 from the file named by +model_params=FILE, one
// `name value` a line, `#` comments; every name below must appear once
// (model/params_nominal.txt documents each). Integration: classical
// Runge-Kutta, fixed step dt_ns; vin is sampled once a step and taken as
// linear between samples.
`timescale 1ns / 1ps
module wigtrim_model (
    input  real        vin,       // differential source voltage (V) before the 1 kohm per side
    input  logic       rst_n,     // as the pin RST_N
    input  logic       trim_en,   // as the pin TRIM_EN (taken while rst_n is low)
    input  logic [6:0] code_in,   // as CODE_IN
    input  logic [5:0] qcode,     // as QCODE
    output real        v1,        // differential bandpass node V1 (V)
    output real        vout,      // OUTP - OUTN (V), gain -1 from V1
    output logic       ref_sq,    // comparator A output (the SAR's clock)
    output logic       lead,      // phase flip-flop output
    output logic [6:0] code_out,  // as CODE_OUT
    output logic       done,      // as DONE
    output logic       err        // as ERR
);
  localparam real PI = 3.14159265358979;

  // ---------------------------------------------------------------- parameters
  localparam int NP = 82;
  string pname[NP];
  real   pval [NP];
  bit    pset [NP];

  // names, in the order of model/params_nominal.txt
  initial begin
    pname[0]  = "dt_ns";        // integration step
    pname[1]  = "rs_ohm";       // source resistance a side
    pname[2]  = "cin_base_f";   // pin node a side, every gm1 bit off
    pname[3]  = "c1_base_f";    // V1 direct capacitance a side, every bit off
    pname[4]  = "g1_base_s";    // V1 conductance a side, every bit off
    pname[5]  = "c1_mim_f";     // V1 bank behind its rppd
    pname[6]  = "r1_mim_ohm";
    pname[7]  = "c2_base_f";
    pname[8]  = "g2_base_s";
    pname[9]  = "c2_mim_f";
    pname[10] = "r2_mim_ohm";
    for (int k = 0; k < 7; k++) begin
      pname[11 + k] = $sformatf("gm7_b%0d_s", k);   // gm of gm_array7 bit k, on
      pname[18 + k] = $sformatf("ci7_b%0d_f", k);   // its input capacitance, on less off
      pname[25 + k] = $sformatf("co7_b%0d_f", k);   // its output capacitance, on less off
      pname[32 + k] = $sformatf("go7_b%0d_s", k);   // its output conductance, on less off
    end
    for (int k = 0; k < 6; k++) begin
      pname[39 + k] = $sformatf("g6_b%0d_s", k);    // gm_array6 bit k as gm2 (inputs on outputs), on less off
      pname[45 + k] = $sformatf("c6_b%0d_f", k);    // its capacitance there, on less off
      pname[51 + k] = $sformatf("ci6_b%0d_f", k);   // input capacitance (V2's dummy), on less off
    end
    pname[57] = "tau_ns";       // excess phase of gm1, gm3, gm4 as a pole
    pname[58] = "ls3_per_v2";   // large-signal gm: gm (1 + ls3 x^2), x differential
    pname[59] = "buf_gain";     // OUTP - OUTN over V1
    pname[60] = "ff_tcq_ns";    // phase flip-flop clock to output
    for (int k = 0; k < 7; k++) begin
      pname[61 + k] = $sformatf("mm1_b%0d", k);     // gm1's bit k: gm over gm7_bk (mismatch; 1 nominal)
      pname[68 + k] = $sformatf("mm3_b%0d", k);     // gm3's
      pname[75 + k] = $sformatf("mm4_b%0d", k);     // gm4's
    end
  end

  // comparators: separate block of names (kept apart for readability)
  localparam int NC = 6;
  string cname[NC];
  real   cval [NC];
  bit    cset [NC];
  initial begin
    cname[0] = "comp_a_off_v";       // A's offset at the pins (input-referred, differential)
    cname[1] = "comp_a_td_rise_ns";  // A's delay, output rising
    cname[2] = "comp_a_td_fall_ns";
    cname[3] = "comp_b_off_v";       // B's offset at V1
    cname[4] = "comp_b_td_rise_ns";
    cname[5] = "comp_b_td_fall_ns";
  end

  function automatic real p(input string name);
    for (int i = 0; i < NP; i++) if (pname[i] == name) return pval[i];
    for (int i = 0; i < NC; i++) if (cname[i] == name) return cval[i];
    $fatal(1, "wigtrim_model: no parameter %s", name);
    return 0.0;
  endfunction

  // the values used by the equations
  real dt, rs, cin0, c10, g10, c1m, r1m, c20, g20, c2m, r2m, tau, ls3, bufg, tcq;
  real gm7[7], ci7[7], co7[7], go7[7], g6[6], c6[6], ci6[6];
  real mm1[7], mm3[7], mm4[7];
  real offa, tdar, tdaf, offb, tdbr, tdbf;
  bit  ready = 0;

  initial begin : read_params
    string fname, line, word, extra;
    int fd, n, lineno;
    real val;
    bit found;
    #0;  // names are set
    if (!$value$plusargs("model_params=%s", fname))
      $fatal(1, "wigtrim_model: no +model_params=FILE");
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "wigtrim_model: cannot open %s", fname);
    for (int i = 0; i < NP; i++) pset[i] = 0;
    for (int i = 0; i < NC; i++) cset[i] = 0;
    lineno = 0;
    while ($fgets(line, fd)) begin
      int h;
      lineno++;
      // strip a comment
      h = -1;
      for (int i = 0; i < line.len(); i++) if (line[i] == "#") begin h = i; break; end
      if (h >= 0) line = line.substr(0, h - 1);
      word = ""; extra = "";
      n = $sscanf(line, "%s %f %s", word, val, extra);
      // a blank or comment-only line gives no word
      if (n > 0 && word != "") begin
        if (n != 2)
          $fatal(1, "wigtrim_model: %s:%0d: not `name value`: %s", fname, lineno, line);
        found = 0;
        for (int i = 0; i < NP; i++)
          if (pname[i] == word) begin
            if (pset[i]) $fatal(1, "wigtrim_model: %s:%0d: %s given twice", fname, lineno, word);
            pval[i] = val; pset[i] = 1; found = 1;
          end
        for (int i = 0; i < NC; i++)
          if (cname[i] == word) begin
            if (cset[i]) $fatal(1, "wigtrim_model: %s:%0d: %s given twice", fname, lineno, word);
            cval[i] = val; cset[i] = 1; found = 1;
          end
        if (!found) $fatal(1, "wigtrim_model: %s:%0d: unknown parameter %s", fname, lineno, word);
      end
    end
    $fclose(fd);
    for (int i = 0; i < NP; i++) if (!pset[i]) $fatal(1, "wigtrim_model: %s: %s missing", fname, pname[i]);
    for (int i = 0; i < NC; i++) if (!cset[i]) $fatal(1, "wigtrim_model: %s: %s missing", fname, cname[i]);
    dt = p("dt_ns"); rs = p("rs_ohm");
    cin0 = p("cin_base_f"); c10 = p("c1_base_f"); g10 = p("g1_base_s");
    c1m = p("c1_mim_f"); r1m = p("r1_mim_ohm");
    c20 = p("c2_base_f"); g20 = p("g2_base_s"); c2m = p("c2_mim_f"); r2m = p("r2_mim_ohm");
    for (int k = 0; k < 7; k++) begin
      gm7[k] = p($sformatf("gm7_b%0d_s", k)); ci7[k] = p($sformatf("ci7_b%0d_f", k));
      co7[k] = p($sformatf("co7_b%0d_f", k)); go7[k] = p($sformatf("go7_b%0d_s", k));
      mm1[k] = p($sformatf("mm1_b%0d", k)); mm3[k] = p($sformatf("mm3_b%0d", k));
      mm4[k] = p($sformatf("mm4_b%0d", k));
    end
    for (int k = 0; k < 6; k++) begin
      g6[k] = p($sformatf("g6_b%0d_s", k)); c6[k] = p($sformatf("c6_b%0d_f", k));
      ci6[k] = p($sformatf("ci6_b%0d_f", k));
    end
    tau = p("tau_ns") * 1e-9; ls3 = p("ls3_per_v2"); bufg = p("buf_gain"); tcq = p("ff_tcq_ns");
    offa = p("comp_a_off_v"); tdar = p("comp_a_td_rise_ns"); tdaf = p("comp_a_td_fall_ns");
    offb = p("comp_b_off_v"); tdbr = p("comp_b_td_rise_ns"); tdbf = p("comp_b_td_fall_ns");
    if (dt <= 0 || rs <= 0 || cin0 <= 0 || c10 <= 0 || c20 <= 0 || c1m < 0 || c2m < 0
        || r1m <= 0 || r2m <= 0 || tau < 0 || tcq < 0
        || tdar < 0 || tdaf < 0 || tdbr < 0 || tdbf < 0)
      $fatal(1, "wigtrim_model: %s: a step, resistance, capacitance or delay is not positive", fname);
    ready = 1;
  end

  // ------------------------------------------------------------ code -> values
  // Per-side values at a code state: the sums of the on bits.
  // gm of array `which` (1: gm1, 3: gm3, 4: gm4) at a code: its on bits'
  // gm, each the block's gm7_bk times the array's own factor mm<which>_bk
  function automatic real gm_a7(input int code, input int which);
    real s = 0.0;
    for (int k = 0; k < 7; k++)
      if (code[k]) s += gm7[k] * ((which == 1) ? mm1[k] : (which == 3) ? mm3[k] : mm4[k]);
    return s;
  endfunction
  function automatic real sum7(input int code, input int which);  // 0 ci, 1 co, 2 go
    real s = 0.0;
    for (int k = 0; k < 7; k++)
      if (code[k]) s += (which == 0) ? ci7[k] : (which == 1) ? co7[k] : go7[k];
    return s;
  endfunction
  function automatic real sum6(input int q, input int which);  // 0 g, 1 c, 2 ci
    real s = 0.0;
    for (int k = 0; k < 6; k++)
      if (q[k]) s += (which == 0) ? g6[k] : (which == 1) ? c6[k] : ci6[k];
    return s;
  endfunction
  // V1: gm1 and gm4 drains, gm3 gates, gm2 (inputs on outputs)
  function automatic real c1_of(input int ca, input int cb, input int q);
    return c10 + sum7(ca, 1) + sum7(ca, 0) + sum7(cb, 1) + sum6(q, 1);
  endfunction
  function automatic real g1_of(input int ca, input int cb, input int q);
    return g10 + sum7(ca, 2) + sum7(cb, 2) + sum6(q, 0);
  endfunction
  // V2: gm3 drains, gm4 gates, gm2's dummy gates
  function automatic real c2_of(input int ca, input int cb, input int q);
    return c20 + sum7(ca, 1) + sum7(cb, 0) + sum6(q, 2);
  endfunction
  function automatic real g2_of(input int ca, input int cb, input int q);
    return g20 + sum7(ca, 2);
  endfunction
  function automatic real cin_of(input int ca);
    return cin0 + sum7(ca, 0);
  endfunction

  // ----------------------------------------------------- small-signal H(j w)
  // H = V1 / Vp = g1 / (Y1 + g3 g4 / Y2), Y = G + j w Cd + j w Cm / (1 + j w R Cm),
  // g = gm / (1 + j w tau). Returns Re (imag = 0) or Im (imag = 1).
  function automatic real h_of(input int ca, input int cb, input int q, input real f,
                               input bit imag);
    real w, x, y1r, y1i, y2r, y2i, gr, gi, g1r, g1i, g3r, g3i, g4r, g4i;
    real nr, ni, dr, di, den, tr, ti, hr, hi;
    w = 2.0 * PI * f;
    x = w * r1m * c1m;
    y1r = g1_of(ca, cb, q) + w * x * c1m / (1.0 + x * x);
    y1i = w * c1_of(ca, cb, q) + w * c1m / (1.0 + x * x);
    x = w * r2m * c2m;
    y2r = g2_of(ca, cb, q) + w * x * c2m / (1.0 + x * x);
    y2i = w * c2_of(ca, cb, q) + w * c2m / (1.0 + x * x);
    // pole 1 / (1 + j w tau)
    x = w * tau;
    gr = 1.0 / (1.0 + x * x); gi = -x / (1.0 + x * x);
    g1r = gm_a7(ca, 1) * gr; g1i = gm_a7(ca, 1) * gi;
    g3r = gm_a7(ca, 3) * gr; g3i = gm_a7(ca, 3) * gi;
    g4r = gm_a7(cb, 4) * gr; g4i = gm_a7(cb, 4) * gi;
    // g3 g4 / Y2
    nr = g3r * g4r - g3i * g4i; ni = g3r * g4i + g3i * g4r;
    den = y2r * y2r + y2i * y2i;
    dr = (nr * y2r + ni * y2i) / den; di = (ni * y2r - nr * y2i) / den;
    tr = y1r + dr; ti = y1i + di;
    den = tr * tr + ti * ti;
    hr = (g1r * tr + g1i * ti) / den; hi = (g1i * tr - g1r * ti) / den;
    return imag ? hi : hr;
  endfunction

  // Small-signal f0 (Hz) at the codes: the frequency where V1 is in phase with
  // the pins (the phase method's lock point; no large-signal term, no
  // comparator terms). Scan 20 kHz..20 MHz for the phase falling through zero,
  // then bisect.
  function automatic real f0_small_signal(input int code_a, input int code_b, input int qcode);
    real fa, fb, fm, hr, hi, ha;
    fa = 20e3;
    hr = h_of(code_a, code_b, qcode, fa, 0); hi = h_of(code_a, code_b, qcode, fa, 1);
    ha = hi;
    fb = fa;
    while (fb < 20e6) begin
      fb = fa * 1.05;
      hr = h_of(code_a, code_b, qcode, fb, 0); hi = h_of(code_a, code_b, qcode, fb, 1);
      if (ha > 0 && hi <= 0 && hr > 0) break;
      fa = fb; ha = hi;
    end
    if (fb >= 20e6) begin
      $error("wigtrim_model: f0_small_signal: no phase zero at codes %0d/%0d/%0d", code_a, code_b, qcode);
      return 0.0;
    end
    for (int i = 0; i < 60; i++) begin
      fm = $sqrt(fa * fb);
      hr = h_of(code_a, code_b, qcode, fm, 0); hi = h_of(code_a, code_b, qcode, fm, 1);
      if (hi > 0) fa = fm; else fb = fm;
    end
    return $sqrt(fa * fb);
  endfunction

  // Small-signal peak of |V1 / Vp| (Hz), golden-section search in log f
  // about the phase zero (for benches that compare with an AC peak).
  function automatic real f0_peak_small_signal(input int code_a, input int code_b, input int qcode);
    real fz, a, b, c, d, hr, hi, mc, md;
    real gr = 0.6180339887;
    fz = f0_small_signal(code_a, code_b, qcode);
    if (fz <= 0) return 0.0;
    a = $ln(fz / 1.5); b = $ln(fz * 1.5);
    c = b - gr * (b - a); d = a + gr * (b - a);
    for (int i = 0; i < 80; i++) begin
      hr = h_of(code_a, code_b, qcode, $exp(c), 0); hi = h_of(code_a, code_b, qcode, $exp(c), 1); mc = hr * hr + hi * hi;
      hr = h_of(code_a, code_b, qcode, $exp(d), 0); hi = h_of(code_a, code_b, qcode, $exp(d), 1); md = hr * hr + hi * hi;
      if (mc > md) b = d; else a = c;
      c = b - gr * (b - a); d = a + gr * (b - a);
    end
    return $exp((a + b) / 2);
  endfunction

  // ------------------------------------------------------------- the logic
  logic [6:0] code_a, code_b;
  logic       out_sq;
  trim_sar u_sar (
      .ref_sq  (ref_sq),
      .rst_n   (rst_n),
      .trim_en (trim_en),
      .lead    (lead),
      .code_in (code_in),
      .code_a  (code_a),
      .code_b  (code_b),
      .code_out(code_out),
      .done    (done),
      .err     (err)
  );

  // phase flip-flop (sg13g2_dfrbpq_1): out_sq on the rising edge of ref_sq;
  // its reset is a level: a RST_N low from time 0 (no edge) clears it too
  always @(posedge ref_sq or negedge rst_n)
    if (!rst_n) lead <= 1'b0;
    else lead <= #(tcq) out_sq;
  initial begin
    #0;
    if (rst_n === 1'b0) lead = 1'b0;
  end

  // ------------------------------------------------------------ integration
  // states: Vp (pins), V1, M1 (V1's bank), V2, M2, and the transconductor
  // currents i1 (into V1), i3 (out of V2), i4 (into V1)
  real vps, a1s, m1s, a2s, m2s, i1s, i3s, i4s;
  real gm1, gm3, gm4, cin, c1d, c2d, g1, g2;
  real ic1, ic2, ir1, ir2, icm1, icm2, itau;  // reciprocals used each step
  real vin_old, vin_new;
  int  ca_i, cb_i, q_i;

  // codes as integers (an unknown code counts as the reset code 64)
  always @* begin
    ca_i = (^code_a === 1'bx) ? 64 : int'(code_a);
    cb_i = (^code_b === 1'bx) ? 64 : int'(code_b);
    q_i  = (^qcode === 1'bx) ? 0 : int'(qcode);
  end

  // coefficients follow the codes as they change
  task update_coeffs();
    gm1 = gm_a7(ca_i, 1); gm3 = gm_a7(ca_i, 3); gm4 = gm_a7(cb_i, 4);
    cin = cin_of(ca_i);
    c1d = c1_of(ca_i, cb_i, q_i); g1 = g1_of(ca_i, cb_i, q_i);
    c2d = c2_of(ca_i, cb_i, q_i); g2 = g2_of(ca_i, cb_i, q_i);
    ic1 = 1.0 / c1d; ic2 = 1.0 / c2d;
  endtask
  always @(ca_i, cb_i, q_i) if (ready) update_coeffs();

  // Derivatives at a state (the equations of the header), written out as a
  // macro: Icarus calls tasks slowly. With tau = 0 (itau = 0) the
  // transconductor currents follow their inputs at once.
  real d1, d2, d3, d4, d5, d6, d7, ib1, ib2, x1, x3, x4;
`define WIGTRIM_DERIV(VP, A1, M1, A2, M2, I1, I3, I4) \
    x1 = gm1 * (VP) * (1.0 + ls3 * (VP) * (VP)); \
    x3 = gm3 * (A1) * (1.0 + ls3 * (A1) * (A1)); \
    x4 = gm4 * (A2) * (1.0 + ls3 * (A2) * (A2)); \
    ib1 = ((A1) - (M1)) * ir1; \
    ib2 = ((A2) - (M2)) * ir2; \
    if (itau == 0.0) begin \
      d1 = (x1 + x4 - g1 * (A1) * (1.0 + ls3 * (A1) * (A1)) - ib1) * ic1; \
      d3 = (-x3 - g2 * (A2) - ib2) * ic2; \
    end else begin \
      d1 = ((I1) + (I4) - g1 * (A1) * (1.0 + ls3 * (A1) * (A1)) - ib1) * ic1; \
      d3 = (-(I3) - g2 * (A2) - ib2) * ic2; \
    end \
    d2 = ib1 * icm1; \
    d4 = ib2 * icm2; \
    d5 = (x1 - (I1)) * itau; \
    d6 = (x3 - (I3)) * itau; \
    d7 = (x4 - (I4)) * itau;

  // comparator state: last sign and scheduled output
  logic sa, sb;

  task comparators(input real vp_o, input real vp_n, input real v1_o, input real v1_n);
    real fr, d;
    logic na, nb;
    na = (vp_n - offa) > 0.0;
    nb = (v1_n - offb) > 0.0;
    if (na != sa) begin
      fr = (vp_o - offa) / ((vp_o - offa) - (vp_n - offa));  // crossing, fraction of the step
      d = (na ? tdar : tdaf) - (1.0 - fr) * dt;
      if (d < 0) d = 0;
      ref_sq <= #(d) na;
      sa = na;
    end
    if (nb != sb) begin
      fr = (v1_o - offb) / ((v1_o - offb) - (v1_n - offb));
      d = (nb ? tdbr : tdbf) - (1.0 - fr) * dt;
      if (d < 0) d = 0;
      out_sq <= #(d) nb;
      sb = nb;
    end
  endtask

  // Pin node: T dVp/dt = u(t) - Vp, T = rs cin, u linear from a to b over the
  // step h: Vp(th) = u(th) - T k + (Vp0 - a + T k) exp(-th / T), k = (b - a) / h.
  function real pin_node(input real v0, input real a, input real b, input real th);
    real tc, k;
    tc = rs * cin;
    k = (b - a) / (dt * 1e-9);
    return a + k * th - tc * k + (v0 - a + tc * k) * $exp(-th / tc);
  endfunction

  // the time step
  real tau_min;
  initial begin : integrate
    real h, vp_o, v1_o, vp_h, vp_1;
    real k1[7], k2[7], k3[7];
    wait (ready);
    vps = 0; a1s = 0; m1s = 0; a2s = 0; m2s = 0; i1s = 0; i3s = 0; i4s = 0;
    update_coeffs();
    ir1 = 1.0 / r1m; ir2 = 1.0 / r2m;
    icm1 = (c1m > 0) ? 1.0 / c1m : 0.0;
    icm2 = (c2m > 0) ? 1.0 / c2m : 0.0;
    itau = (tau > 0) ? 1.0 / tau : 0.0;
    // stability of the fixed step: RK4 holds for dt under about 2.8 times the
    // fastest time constant; keep it under 2 (the pin node is solved exactly)
    tau_min = 1.0;
    if (c1m > 0 && r1m * c10 * c1m / (c10 + c1m) < tau_min) tau_min = r1m * c10 * c1m / (c10 + c1m);
    if (c2m > 0 && r2m * c20 * c2m / (c20 + c2m) < tau_min) tau_min = r2m * c20 * c2m / (c20 + c2m);
    if (tau > 0 && tau < tau_min) tau_min = tau;
    if (dt * 1e-9 > 2.0 * tau_min)
      $fatal(1, "wigtrim_model: dt_ns %g over twice the fastest time constant %g ns", dt, tau_min * 1e9);
    sa = (0.0 - offa) > 0.0; sb = (0.0 - offb) > 0.0;
    ref_sq = sa; out_sq = sb;
    v1 = 0.0; vout = 0.0;
    vin_old = vin;
    h = dt * 1e-9;
    forever begin
      #(dt);
      vin_new = vin;
      vp_o = vps; v1_o = a1s;
      // the pin node: first order, vin linear over the step, solved exactly
      vp_h = pin_node(vps, vin_old, vin_new, 0.5 * h);
      vp_1 = pin_node(vps, vin_old, vin_new, h);
      // the rest: classical Runge-Kutta
      `WIGTRIM_DERIV(vps, a1s, m1s, a2s, m2s, i1s, i3s, i4s)
      k1[0] = d1; k1[1] = d2; k1[2] = d3; k1[3] = d4; k1[4] = d5; k1[5] = d6; k1[6] = d7;
      `WIGTRIM_DERIV(vp_h, a1s + 0.5 * h * k1[0], m1s + 0.5 * h * k1[1], a2s + 0.5 * h * k1[2],
                     m2s + 0.5 * h * k1[3], i1s + 0.5 * h * k1[4], i3s + 0.5 * h * k1[5], i4s + 0.5 * h * k1[6])
      k2[0] = d1; k2[1] = d2; k2[2] = d3; k2[3] = d4; k2[4] = d5; k2[5] = d6; k2[6] = d7;
      `WIGTRIM_DERIV(vp_h, a1s + 0.5 * h * k2[0], m1s + 0.5 * h * k2[1], a2s + 0.5 * h * k2[2],
                     m2s + 0.5 * h * k2[3], i1s + 0.5 * h * k2[4], i3s + 0.5 * h * k2[5], i4s + 0.5 * h * k2[6])
      k3[0] = d1; k3[1] = d2; k3[2] = d3; k3[3] = d4; k3[4] = d5; k3[5] = d6; k3[6] = d7;
      `WIGTRIM_DERIV(vp_1, a1s + h * k3[0], m1s + h * k3[1], a2s + h * k3[2], m2s + h * k3[3],
                     i1s + h * k3[4], i3s + h * k3[5], i4s + h * k3[6])
      a1s = a1s + h / 6.0 * (k1[0] + 2.0 * (k2[0] + k3[0]) + d1);
      m1s = m1s + h / 6.0 * (k1[1] + 2.0 * (k2[1] + k3[1]) + d2);
      a2s = a2s + h / 6.0 * (k1[2] + 2.0 * (k2[2] + k3[2]) + d3);
      m2s = m2s + h / 6.0 * (k1[3] + 2.0 * (k2[3] + k3[3]) + d4);
      i1s = i1s + h / 6.0 * (k1[4] + 2.0 * (k2[4] + k3[4]) + d5);
      i3s = i3s + h / 6.0 * (k1[5] + 2.0 * (k2[5] + k3[5]) + d6);
      i4s = i4s + h / 6.0 * (k1[6] + 2.0 * (k2[6] + k3[6]) + d7);
      vps = vp_1;
      vin_old = vin_new;
      v1 = a1s;
      vout = bufg * a1s;
      comparators(vp_o, vps, v1_o, a1s);
    end
  end

  // for benches: the pin voltage (differential), reachable as dut.vp
  real vp;
  always @(v1) vp = vps;

endmodule
