// logic_tb: self-checking Icarus bench of the trim logic (rtl/trim_sar.sv)
// inside the real-number model (model/wigtrim_model.sv, which instantiates
// trim_sar itself), and the reset test that fails on any unknown output.
//
// Source: a 60 mV differential peak sine on vin at the reference frequency of
// the case. The reference of each case is placed with the model's own
// small-signal f0 (dut.f0_small_signal at QCODE 32) so that the ideal code,
// where small-signal f0 equals the reference, lies where the case wants it.
//
// Cases (the pins of architecture section 2, the sequences of section 4, the
// header of rtl/trim_sar.sv, design review R7 and R12):
//   reset test    RST_N low from time 0 with no reference: every logic output
//                 known and at its reset value (trim mode with CODE_IN
//                 unknown, then load mode); an X monitor runs to the end
//   load mode     TRIM_EN = 0, no reference: CODE_OUT and both code buses
//                 follow CODE_IN with no clock, DONE and ERR low
//   trims         ideal codes 40.2, 72 and 126.6: DONE within 96 reference
//                 cycles of reset release, ERR low, code within one code
//   ERR           ideal code 30 (result below 40), f0(127) = 0.9 fref (the
//                 search ends at 127 still lagging, R7), 39.2 (ERR agrees
//                 with the result); a reset after an ERR result clears it
//   reset         RST_N pulled low in the middle of a trim: code 64 at once
//                 (asynchronous), and the restarted trim ends as a fresh one
//   TRIM_EN       changed while RST_N is high: no effect until the next
//                 reset (R12), both ways
// In every search a scoreboard reads lead as the logic does and checks that
// each decision follows the majority of its votes, at its own edge (so the
// logic is judged even where the analog moves the landing), and that DONE
// comes within 96 reference cycles; after DONE the result holds.
//
// Prints one line a case ("passed NAME" or "failed NAME"), "FAIL NAME: what"
// for each failed check (the first five a case), the code buses as they
// change, each search's result with its small-signal f0 error, and at the end
// "cases = N", "failures = N" (failed cases) and "end of logic_tb".
// benches/logic.sh runs it; the model reads +model_params=FILE.
`timescale 1ns / 1ps
module logic_tb;

  // ---- Device: the model, with trim_sar inside -----------------------------
  real        vin;
  logic       rst_n;
  logic       trim_en;
  logic [6:0] code_in;
  logic [5:0] qcode;
  real        v1;
  real        vout;
  logic       ref_sq;
  logic       lead;
  logic [6:0] code_out;
  logic       done;
  logic       err;

  wigtrim_model dut (
      .vin(vin),
      .rst_n(rst_n),
      .trim_en(trim_en),
      .code_in(code_in),
      .qcode(qcode),
      .v1(v1),
      .vout(vout),
      .ref_sq(ref_sq),
      .lead(lead),
      .code_out(code_out),
      .done(done),
      .err(err)
  );

  // The code buses to the arrays, inside the model's trim_sar instance.
`ifndef SAR
`define SAR dut.u_sar
`endif
  wire [6:0] code_a = `SAR.code_a;  // gm1, gm3
  wire [6:0] code_b = `SAR.code_b;  // gm4

  // ---- Constants -----------------------------------------------------------
  localparam real PI = 3.14159265358979;
  localparam real VREF_PK = 0.060;  // V, differential peak: the trim reference
  localparam int QTRIM = 32;  // QCODE held during the f0 trim
  localparam int NPTS = 400;  // source points a reference cycle (the model samples vin
                             // on its own step for both comparator A and the filter)
  localparam int LIMIT = 96;  // reference cycles from release to DONE (row trim_cycles)
  localparam int HOLD = 6;  // reference cycles with RST_N low before a release (tau about a cycle)
  localparam real TAKE = 10.0;  // ns after an input change before outputs are read
  localparam real TMAX = 5.0e6;  // ns: the bench never needs more (watchdog)

  // ---- Source: continuous-phase sine, frequency and amplitude per case ------
  real fref = 0.0;  // Hz; 0: no reference
  real amp = 0.0;  // V, differential peak
  real ph = 0.0;  // source phase, cycles (0 <= ph < 1)
  event tick;  // one source point
  initial begin : source
    realtime t_last;
    vin = 0.0;
    t_last = 0;
    forever begin
      if (fref > 0.0) #(1.0e9 / (fref * NPTS));
      else #100;
      ph = ph + fref * ($realtime - t_last) * 1.0e-9;
      ph = ph - $floor(ph);
      t_last = $realtime;
      vin = amp * $sin(2.0 * PI * ph);
      ->tick;
    end
  end

  function automatic real period_ns();
    return 1.0e9 / fref;
  endfunction

  // Wait until the source phase passes p (cycles, 0 <= p < 1): places resets
  // and releases away from the reference's rising crossing (ref_sq's edge).
  task automatic wait_phase(input real p);
    real last;
    last = ph;
    forever begin
      @(tick);
      if (ph >= last ? (last < p && p <= ph) : (p > last || p <= ph)) break;
      last = ph;
    end
  endtask

  task automatic set_ref(input real f);
    fref = f;
    amp  = (f > 0.0) ? VREF_PK : 0.0;
  endtask

  // Reference that puts the ideal code at x: the model's small-signal f0 at
  // QCODE 32, interpolated linearly between the two codes around x.
  function automatic real f_at(input real x);
    int  n;
    real f_lo, f_hi;
    n = int'($floor(x));
    if (n > 126) n = 126;
    f_lo = dut.f0_small_signal(n, n, QTRIM);
    f_hi = dut.f0_small_signal(n + 1, n + 1, QTRIM);
    if (!(f_lo > 0.0 && f_hi > f_lo))
      $fatal(1, "logic_tb: the model's small-signal f0 at codes %0d, %0d: %g, %g Hz", n, n + 1, f_lo, f_hi);
    return f_lo + (x - n) * (f_hi - f_lo);
  endfunction

  // ---- Bookkeeping ---------------------------------------------------------
  // Any bit X or Z. (Icarus 13's $isunknown of a concatenation can return 1
  // for known bits, so the bench reduces with XOR, which gives x on any X or Z.)
  function automatic bit has_xz(input logic [63:0] v);
    return (^v) === 1'bx;
  endfunction

  string cur;
  bit    cur_bad;
  int    cur_nfail;  // failed checks in the case (the first five are listed)
  int    ncases = 0;
  int    failures = 0;

  task automatic start_case(input string name);
    cur = name;
    cur_bad = 0;
    cur_nfail = 0;
    ncases++;
    $display("case %s (t = %0.3f us, fref = %0.1f Hz)", name, $realtime / 1e3, fref);
  endtask

  task automatic expect_that(input bit ok, input string what);
    if (!ok) begin
      if (!cur_bad) failures++;
      cur_bad = 1;
      cur_nfail++;
      if (cur_nfail <= 5) $display("FAIL %s: %s", cur, what);
      else if (cur_nfail == 6) $display("FAIL %s: (further failed checks of this case not listed)", cur);
    end
  endtask

  task automatic end_case;
    $display("%s %s", cur_bad ? "failed" : "passed", cur);
  endtask

  // Rising edges of ref_sq (the logic's clock).
  int nref = 0;
  always @(posedge ref_sq) nref++;

  // The code buses as they change (the search's trajectory, for the log).
  always @(code_a or code_b)
    $display("  t = %0.3f us: code_a %0d code_b %0d", $realtime / 1e3, code_a, code_b);

  // X monitor: after the first reset, no logic output is ever unknown.
  bit xmon = 0;
  int nx = 0;
  always @(code_out or done or err or code_a or code_b or lead or ref_sq)
    if (xmon && has_xz({code_out, done, err, code_a, code_b, lead, ref_sq})) begin
      nx++;
      $display("  t = %0.3f us: unknown output: code_out %b done %b err %b code_a %b code_b %b lead %b ref_sq %b",
               $realtime / 1e3, code_out, done, err, code_a, code_b, lead, ref_sq);
    end

  // Everything that the logic drives, known and equal to the given values.
  task automatic expect_outputs(input logic [6:0] code, input logic d, input logic e,
                                input string when);
    expect_that(!has_xz({code_out, done, err, code_a, code_b}),
                $sformatf("%s: unknown output (code_out %b done %b err %b code_a %b code_b %b)",
                          when, code_out, done, err, code_a, code_b));
    expect_that(code_out === code && code_a === code && code_b === code,
                $sformatf("%s: code_out %0d code_a %0d code_b %0d, expected %0d on all three",
                          when, code_out, code_a, code_b, code));
    expect_that(done === d && err === e,
                $sformatf("%s: done %b err %b, expected done %b err %b", when, done, err, d, e));
  endtask

  // RST_N low for HOLD reference cycles with TRIM_EN = en (the filter settles
  // at code 64), the reset state checked, then released at 0.37 of a cycle
  // after the reference's rising crossing. Gives the release time and the
  // ref_sq count then.
  task automatic reset_release(input bit en, output realtime t_rel, output int n_rel);
    trim_en = en;
    rst_n   = 1'b0;
    repeat (HOLD) wait_phase(0.0);
    wait_phase(0.37);
    // the reset state with the reference (the clock) running
    if (en) expect_outputs(7'd64, 1'b0, 1'b0, "in reset, reference on, TRIM_EN 1");
    else expect_outputs(code_in, 1'b0, 1'b0, "in reset, reference on, TRIM_EN 0");
    rst_n = 1'b1;
    t_rel = $realtime;
    n_rel = nref;
  endtask

  // Wait for DONE, no longer than LIMIT + 4 reference cycles after t_rel.
  // cycles: ref_sq's rising edges from release to the one that raised DONE.
  task automatic wait_done(input realtime t_rel, input int n_rel, output bit seen,
                           output int cycles, output realtime t_done);
    realtime t_end;
    seen  = 0;
    t_end = t_rel + (LIMIT + 4) * period_ns();
    fork
      begin
        wait (done === 1'b1);
        seen = 1;
      end
      begin
        #(t_end - $realtime);
      end
    join_any
    disable fork;
    cycles = nref - n_rel;
    t_done = $realtime;
  endtask

  // Peak of |V1| since v1pk was cleared (for the log: the trim's swing).
  real v1pk = 0.0;
  always @(tick) if ((v1 > 0.0 ? v1 : -v1) > v1pk) v1pk = (v1 > 0.0 ? v1 : -v1);

  // After DONE: for ncyc reference cycles the code, DONE and ERR hold.
  task automatic expect_hold(input int ncyc);
    logic [6:0] c0;
    logic e0;
    c0 = code_out;
    e0 = err;
    v1pk = 0.0;
    repeat (ncyc) begin
      #(period_ns());
      expect_outputs(c0, 1'b1, e0, "after DONE");
    end
    $display("  V1 peak over the %0d cycles after DONE: %0.1f mV differential", ncyc, 1e3 * v1pk);
  endtask

  // Scoreboard: the search follows its own votes. From a release in trim
  // mode it reads lead at each rising edge of ref_sq, as the logic does,
  // and predicts the code buses, DONE and ERR after every edge: two edges of
  // reset synchroniser, then eight decisions of NS + NV edges, each taken at
  // its last edge from the majority of the lead values read at its last NV
  // edges (lag: the majority reads 0). Bits 6..0: keep the trial bit on a
  // lag. Rounding: code_a = c + 1 (c at 127), code_b = c; c + 1 is kept on a
  // lag below 127. Then DONE, and ERR = (code < 40) or (127 and lag). This
  // checks the logic's decisions whatever the analog makes of the reference;
  // the first mismatch of a search is kept in sb_msg.
  bit sb_on = 0;
  string sb_msg;
  int sb_k;  // edges since the release
  int sb_ones;  // votes for lead so far in the decision
  logic [6:0] sb_c;  // accepted bits
  logic [6:0] sb_trial;  // trial bit; 0 in the rounding decision and after
  bit sb_rnd;
  bit sb_done;
  bit sb_err;

  task automatic sb_start;
    sb_msg = "";
    sb_k = 0;
    sb_ones = 0;
    sb_c = 7'd0;
    sb_trial = 7'd64;
    sb_rnd = 0;
    sb_done = 0;
    sb_err = 0;
    sb_on = 1;
  endtask

  always @(posedge ref_sq)
    if (sb_on && sb_msg == "" && !sb_done) begin : scoreboard
      logic l;
      int ns, nv, pos;
      bit lag;
      logic [6:0] ea, eb;
      l = lead;  // the value the logic reads at this edge
      ns = `SAR.NS;
      nv = `SAR.NV;
      sb_k++;
      pos = sb_k - 3;  // edges 1 and 2: synchroniser
      if (pos >= 0 && pos % (ns + nv) >= ns) begin
        if (has_xz(l)) sb_msg = $sformatf("lead %b read at a vote (edge %0d)", l, sb_k);
        sb_ones += (l === 1'b1);
      end
      if (pos >= 0 && pos % (ns + nv) == ns + nv - 1) begin
        lag = (2 * sb_ones < nv);
        sb_ones = 0;
        if (!sb_rnd) begin
          if (lag) sb_c = sb_c | sb_trial;
          sb_trial = sb_trial >> 1;
          sb_rnd = (sb_trial == 7'd0);
        end else begin
          sb_done = 1;
          sb_err = (sb_c == 7'd127) && lag;
          if (lag && sb_c != 7'd127) sb_c = sb_c + 7'd1;
          sb_err = sb_err || (sb_c < 7'd40);
        end
      end
      if (sb_done) begin
        ea = sb_c;
        eb = sb_c;
      end else if (sb_rnd) begin
        ea = (sb_c == 7'd127) ? sb_c : sb_c + 7'd1;
        eb = sb_c;
      end else begin
        ea = sb_c | sb_trial;
        eb = sb_c | sb_trial;
      end
      #1;  // the edge's updates
      if (sb_msg == "" && !(code_a === ea && code_b === eb && code_out === eb && done === sb_done
                            && err === (sb_done & sb_err)))
        sb_msg = $sformatf("edge %0d after release: code_a %0d code_b %0d code_out %0d done %b err %b, the votes give %0d %0d %0d %b %b",
                           sb_k, code_a, code_b, code_out, done, err, ea, eb, eb, sb_done, sb_done & sb_err);
    end

  // The search from a release through DONE, and its checks.
  //   ideal     ideal code of the reference (for the code's check)
  //   want_err  expected ERR: 0, 1, or -1 for ERR = (code_out < 40)
  //   want_code exact expected code, or -1 for within one code of ideal
  //
  // Why one code: the floor search and the rounding decision put the
  // small-signal f0 of the result within half a code step of the reference
  // (code_out within 0.5 of the ideal). The model adds what moves the phase
  // zero away from the small-signal f0: the large-signal gm at the trim swing
  // (V1 and V2 at about Q(32) x 60 mV), the comparators' delays and offsets
  // (equal delays and no offsets in the nominal set), and the filter's
  // settling within NS cycles of each code step. The plan budgets these under
  // half a code together (architecture section 5, trim accuracy), so a result
  // more than one code away is a fault of the logic, or a model term beyond
  // that budget; the log gives the result's small-signal f0 error and the
  // swing at V1 to tell which.
  task automatic search(input realtime t_rel, input int n_rel, input real ideal,
                        input int want_err, input int want_code);
    bit seen;
    int cycles;
    realtime t_done;
    real elapsed;
    if (!sb_on) sb_start;  // unless the caller started it at the release
    wait_done(t_rel, n_rel, seen, cycles, t_done);
    #2;  // the scoreboard's check of the DONE edge
    sb_on = 0;
    expect_that(sb_msg == "", $sformatf("the search does not follow its votes: %s", sb_msg));
    elapsed = (t_done - t_rel) / period_ns();
    $display("  done %b at %0d ref_sq cycles (%0.2f reference periods) after release: code_out %0d err %b (ideal %0.2f)",
             done, cycles, elapsed, code_out, err, ideal);
    if (seen && !has_xz(code_out))
      $display("  small-signal f0 at code_out %0d: %0.1f Hz, %+0.2f%% from the reference",
               code_out, dut.f0_small_signal(code_out, code_out, QTRIM),
               100.0 * (dut.f0_small_signal(code_out, code_out, QTRIM) / fref - 1.0));
    expect_that(seen, $sformatf("DONE did not rise within %0d reference cycles (code_out %0d)",
                                LIMIT + 4, code_out));
    if (!seen) return;
    expect_that(cycles <= LIMIT, $sformatf("DONE after %0d reference cycles (limit %0d)", cycles, LIMIT));
    // eight decisions (bits 6..0 and the rounding) of NS + NV cycles each
    expect_that(cycles >= 8 * (`SAR.NS + `SAR.NV),
                $sformatf("DONE after %0d reference cycles, before eight decisions of %0d", cycles,
                          `SAR.NS + `SAR.NV));
    // ref_sq must count the reference's own cycles (the count above is its edges)
    expect_that(elapsed > cycles - 1.5 && elapsed < cycles + 0.5,
                $sformatf("ref_sq counted %0d edges in %0.2f reference periods", cycles, elapsed));
    if (want_code >= 0)
      expect_that(code_out === want_code, $sformatf("code_out %0d, expected %0d", code_out, want_code));
    else
      expect_that(!has_xz(code_out) && code_out >= ideal - 1.0 && code_out <= ideal + 1.0,
                  $sformatf("code_out %0d more than one code from the ideal %0.2f", code_out, ideal));
    if (want_err >= 0)
      expect_that(err === want_err[0], $sformatf("err %b, expected %0d (code_out %0d)", err, want_err, code_out));
    else
      expect_that(err === (code_out < 40), $sformatf("err %b with code_out %0d", err, code_out));
    expect_that(code_a === code_out && code_b === code_out,
                $sformatf("after DONE code_a %0d code_b %0d, code_out %0d", code_a, code_b, code_out));
    expect_hold(4);
  endtask

  // A trim from reset with TRIM_EN = 1 and the reference at f (Hz); ideal is
  // the code where the model's small-signal f0 equals f.
  task automatic trim_case(input string name, input real f, input real ideal, input int want_err,
                           input int want_code);
    realtime t_rel;
    int n_rel;
    set_ref(f);
    start_case(name);
    code_in = 7'd0;
    reset_release(1'b1, t_rel, n_rel);
    search(t_rel, n_rel, ideal, want_err, want_code);
    end_case;
  endtask

  // ---- The cases -----------------------------------------------------------
  initial begin : cases
    realtime t_rel;
    int n_rel;
    int n0;
    real f127;
    logic [6:0] mid;
    logic [6:0] vals[9];

    vals = '{7'd0, 7'd127, 7'd40, 7'd85, 7'd1, 7'd64, 7'd42, 7'd21, 7'd106};

    // Reset test, trim mode: RST_N low from time 0, TRIM_EN 1, CODE_IN
    // unknown (the search does not use it), no reference (no clock).
    rst_n   = 1'b0;
    trim_en = 1'b1;
    code_in = 7'bx;
    qcode   = 6'(QTRIM);
    #100;
    start_case("reset test, trim mode, no clock");
    expect_outputs(7'd64, 1'b0, 1'b0, "in reset");
    expect_that(!has_xz({lead, ref_sq}), $sformatf("lead %b ref_sq %b in reset", lead, ref_sq));
    expect_that(v1 == v1 && vout == vout, "v1 or vout is not a number");
    end_case;
    xmon = 1;

    // Reset test, load mode: TRIM_EN 0 taken while RST_N is low.
    code_in = 7'd37;
    trim_en = 1'b0;
    #(TAKE);
    start_case("reset test, load mode, no clock");
    expect_outputs(7'd37, 1'b0, 1'b0, "in reset");
    end_case;

    // Load mode with no reference: CODE_IN drives both buses combinationally,
    // in reset and after release; DONE stays low. ref_sq is not needed.
    start_case("load mode: CODE_IN to both buses, no reference");
    n0 = nref;
    code_in = 7'd93;
    #(TAKE);
    expect_outputs(7'd93, 1'b0, 1'b0, "RST_N low, CODE_IN 93");
    #1000;
    rst_n = 1'b1;
    foreach (vals[i]) begin
      code_in = vals[i];
      #(TAKE);
      expect_outputs(vals[i], 1'b0, 1'b0, $sformatf("CODE_IN %0d", vals[i]));
      #1000;
    end
    #20000;
    expect_outputs(vals[8], 1'b0, 1'b0, "20 us later");
    $display("  ref_sq rose %0d times in this case", nref - n0);
    end_case;

    // Trims in range.
    trim_case("trim, ideal code 40.2", f_at(40.2), 40.2, 0, -1);
    trim_case("trim, ideal code 72", f_at(72.0), 72.0, 0, -1);
    trim_case("trim, ideal code 126.6", f_at(126.6), 126.6, 0, -1);

    // Out of range: ERR.
    trim_case("ERR: ideal code 30", f_at(30.0), 30.0, 1, -1);
    trim_case("ERR agrees with the result: ideal code 39.2", f_at(39.2), 39.2, -1, -1);
    f127 = dut.f0_small_signal(127, 127, QTRIM);
    trim_case("ERR: f0(127) = 0.9 x reference (search ends at 127 lagging)", f127 / 0.9, 127.0,
              1, 127);

    // A reset after an ERR result clears DONE and ERR at once, with no clock edge.
    start_case("reset after an ERR result");
    expect_that(done === 1'b1 && err === 1'b1, $sformatf("before reset: done %b err %b", done, err));
    wait_phase(0.5);
    rst_n = 1'b0;
    #(TAKE);
    expect_outputs(7'd64, 1'b0, 1'b0, "reset asserted mid-cycle");
    end_case;

    // A reset in the middle of a trim: code 64 at once, then a whole new trim.
    set_ref(f_at(100.0));
    start_case("reset in the middle of a trim, ideal code 100");
    reset_release(1'b1, t_rel, n_rel);
    sb_start;
    repeat (30) wait_phase(0.37);  // 30 cycles: three decisions made
    wait_phase(0.5);
    sb_on = 0;
    mid = code_out;
    $display("  code_out %0d after 30 cycles", mid);
    expect_that(done === 1'b0, "DONE high 30 cycles into the search");
    expect_that(sb_msg == "", $sformatf("the search does not follow its votes: %s", sb_msg));
    rst_n = 1'b0;
    #(TAKE);
    expect_outputs(7'd64, 1'b0, 1'b0, "reset asserted mid-cycle, mid-trim");
    reset_release(1'b1, t_rel, n_rel);
    search(t_rel, n_rel, 100.0, 0, -1);
    end_case;

    // TRIM_EN raised while RST_N is high: load mode holds until the next reset.
    set_ref(f_at(72.0));
    start_case("TRIM_EN raised while RST_N is high: no effect until reset");
    code_in = 7'd50;
    reset_release(1'b0, t_rel, n_rel);
    repeat (3) wait_phase(0.5);
    trim_en = 1'b1;
    repeat (20) begin
      wait_phase(0.5);
      expect_outputs(7'd50, 1'b0, 1'b0, "TRIM_EN 1 after release");
    end
    code_in = 7'd51;
    repeat (20) begin
      wait_phase(0.5);
      expect_outputs(7'd51, 1'b0, 1'b0, "TRIM_EN 1 after release, CODE_IN 51");
    end
    reset_release(1'b1, t_rel, n_rel);
    search(t_rel, n_rel, 72.0, 0, -1);
    end_case;

    // TRIM_EN dropped during a trim: the trim runs on and holds its result.
    start_case("TRIM_EN dropped during a trim: no effect until reset");
    code_in = 7'd5;
    reset_release(1'b1, t_rel, n_rel);
    sb_start;
    repeat (20) wait_phase(0.5);
    trim_en = 1'b0;
    search(t_rel, n_rel, 72.0, 0, -1);
    mid = code_out;
    code_in = 7'd9;
    #(TAKE);
    expect_outputs(mid, 1'b1, 1'b0, "CODE_IN 9 after the trim, TRIM_EN 0, RST_N high");
    wait_phase(0.5);
    rst_n = 1'b0;  // TRIM_EN 0 is taken now
    #(TAKE);
    expect_outputs(7'd9, 1'b0, 1'b0, "reset with TRIM_EN 0");
    end_case;

    start_case("no unknown output after the first reset (X monitor)");
    expect_that(nx == 0, $sformatf("%0d times an output was unknown", nx));
    end_case;

    $display("cases = %0d", ncases);
    $display("failures = %0d", failures);
    $display("end of logic_tb");
    $finish;
  end

  // A bench that hangs is a bench that cannot run.
  initial begin
    #(TMAX);
    $fatal(1, "logic_tb: watchdog at %0.0f us in case '%s'", TMAX / 1e3, cur);
  end

endmodule
