// tb_kscc_cal: self-checking bench of the calibration logic rtl/kscc_cal.sv (Icarus, iverilog -g2012).
//
// The logic runs at 1.2 MHz against the behavioural channel kscc_chan_bhv (the Verilog-A model's equations
// as a 150 kHz phasor, tt parameters of tests/cases/logic/model_tt.svh: holds written slot by slot as
// pk_rst and pk_sel say, cmp decided at cmp_clk), or against a comparator that a case sets (stuck, LFSR,
// adversaries). The cases are the lines of +cases=FILE (tests/cases/logic/cases.txt, whose head says what
// each kind checks). Each case prints one line, PASS or FAIL with its reasons; the last line is
// `failures = N`, N the failed checks over all cases. A case file that can't be read, a line that does not
// parse or an unknown kind stops the run with $fatal (exit non-zero) before that line.
//
// The landscape of a case is the detector's held level at every lattice point (s on the mismatch's side,
// r on the other): L[s][r], s 0..31, r 0..15, from the model with the case's panel.
//
// Time from reset to done, the analytic bound (rtl/kscc_cal.sv, MAX_ITER = 4, SLOT = 42 clocks):
//   start: channel select (2 slots), comparator check (3 slots; its last, ST_CHK2, is the first
//     iteration's measure slot)                                                                    5 slots
//   s sweep: at most 31 trials. Up from s0, each accepted trial moves up and the sweep ends at 31 or at
//     the first rejection (31 - s0 trials at most); it turns down only after a rejected first trial, and
//     then moves down to 0 at most (1 + s0 trials, s0 <= 30 since an up trial needs s0 < 31); at
//     s0 = 31 it goes down alone (31 trials)                                                     31 slots
//   r sweep: its measure slot and at most 15 trials, by the same reasoning on 0..15                16 slots
//   diagonal probes: (s+1, r+1), then (s-1, r-1) if the first was rejected                          2 slots
//   the later iterations (at most 3 more) each add their measure slot: 1 + 31 + 16 + 2             50 slots
//   total 5 + (31 + 16 + 2) + 3 x 50 = 204 slots = 8568 clocks, done registered one clock after the
//   last slot, the reset's release synchroniser two clocks, and the count starting at the first clock
//   edge after release: 8572 clocks, 7.143 ms at 1.2 MHz, within the 8 ms of the specification. The case kind `time` checks the worst run against both.
`timescale 1ns / 1ps
module tb_kscc_cal;
  localparam real   T_CLK     = 1.0e3 / 1.2;        // ns, 1.2 MHz
  localparam int    SLOT      = 42;                 // clocks a slot (the logic's default)
  localparam int    SETTLE    = 22;                 // clocks of still codes before pk_rst (the logic's head)
  localparam int    LIMIT     = 12000;              // clocks (10 ms) before a run counts as never done
  localparam int    BOUND     = 204 * SLOT + 4;     // the analytic bound above, clocks
  localparam real   SPEC_MS   = 8.0;                // the specification's bound on the time to done
  localparam real   TOL_HOLD  = 2.0e-3;             // V of held level: the detector's held level is
                                                    // repeatable to 2 mV (rows hold_cm, hold_creep,
                                                    // hold_equal), so no comparison is finer than that
  localparam int    HOLD_CLK  = 200;                // clocks checked after done in every calibration run
  localparam int    HOLD_ADV  = 50;                 // the same for each adversarial run

  // ---- the logic and the channel ----
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp;
  logic [4:0] s_a, s_b;
  logic [3:0] r_a, r_b;
  logic       pk_rst, pk_sel, cmp_clk, done, err;
  logic       cmp_model;

  always #(T_CLK / 2.0) clk = ~clk;

  kscc_cal dut (.clk, .rst_n, .cmp, .s_a, .s_b, .r_a, .r_b, .pk_rst, .pk_sel, .cmp_clk, .done, .err);
  kscc_chan_bhv ch (.s_a, .s_b, .r_a, .r_b, .pk_rst, .pk_sel, .cmp_clk, .cmp(cmp_model));

  // ---- the comparator that the case sets ----
  typedef enum {C_MODEL, C_STUCK0, C_STUCK1, C_LFSR, C_LFSR_PASS, C_BETTER_PASS, C_NEVER, C_TOGGLE} cmode_t;
  cmode_t      cmode = C_MODEL;
  logic [15:0] lfsr = 16'h0001;
  logic        adv = 1'b0;          // an adversary's decision, taken at each strobe
  logic        tog = 1'b0;
  always @(posedge clk) tog <= ~tog;

  // the slots of the comparator check: the 3rd and the 5th strobe after reset (the logic's head: channel
  // select in 2 slots, then the check's 3, the best point measured again between its two trials)
  int strobe_n = 0;
  always @(negedge rst_n) strobe_n = 0;

  always @(posedge cmp_clk) begin : adversary
    logic want, chk;  // the adversary's wish: the trial better (the logic's better = pk_sel ? cmp : ~cmp,
                      // so better when cmp == pk_sel)
    strobe_n++;
    chk = (strobe_n == 3 || strobe_n == 5);
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};   // x^16 + x^14 + x^13 + x^11 + 1
    case (cmode)
      C_LFSR:        adv <= #5 lfsr[0];
      C_LFSR_PASS:   begin want = lfsr[0] && !chk; adv <= #5 (want ? pk_sel : ~pk_sel); end
      C_BETTER_PASS: begin want = !chk;            adv <= #5 (want ? pk_sel : ~pk_sel); end
      C_NEVER:       adv <= #5 ~pk_sel;
      default:       adv <= #5 1'b0;
    endcase
  end

  always_comb
    case (cmode)
      C_MODEL:  cmp = cmp_model;
      C_STUCK0: cmp = 1'b0;
      C_STUCK1: cmp = 1'b1;
      C_TOGGLE: cmp = tog;
      default:  cmp = adv;
    endcase

  // ---- monitors, every clock at its falling edge (half a clock after the registered outputs move) ----
  localparam int M_KNOWN = 0, M_WRAP = 1, M_SIDE = 2, M_SLOT = 3, M_N = 4;
  string       mon_name[M_N] = '{"codes known and in range", "no wrap", "s and r each on one side",
                                 "slot timing"};
  bit          mon_on = 1'b0;
  int          mon_bad[M_N];
  string       mon_first[M_N];
  logic [17:0] prev_codes;
  bit          prev_ok = 1'b0;
  int          age = 0;              // clocks since the codes last moved
  int          since_strobe = -1;    // clocks since the last strobe (-1: none since reset)
  int          rst_pulses = 0;       // pk_rst pulses since the last strobe
  logic [17:0] codes_at_rst;
  logic        sel_at_rst;
  logic        pk_rst_q = 1'b0, cmp_clk_q = 1'b0;

  function automatic logic [17:0] codes();
    return {s_a, s_b, r_a, r_b};
  endfunction

  task automatic violate(input int m, input string what);
    if (mon_bad[m] == 0) mon_first[m] = $sformatf("%s at %0.3f us", what, $realtime / 1.0e3);
    mon_bad[m]++;
  endtask

  task automatic monitors_clear();
    for (int m = 0; m < M_N; m++) begin mon_bad[m] = 0; mon_first[m] = ""; end
  endtask

  always @(negedge clk) begin : monitor
    logic [17:0] c;
    int sa, sb, ra, rb, psa, psb, pra, prb;
    if (mon_on && !rst_n) begin
      prev_ok = 1'b0; age = 0; since_strobe = -1; rst_pulses = 0;
    end else if (mon_on) begin
      c = codes();
      // (Icarus 13 takes an if on $isunknown as true whatever it returns: reduction XOR is x on any x or z)
      if ((^{c, pk_rst, pk_sel, cmp_clk, done, err}) === 1'bx) begin
        violate(M_KNOWN, $sformatf("unknown output bits: {codes, pk_rst, pk_sel, cmp_clk, done, err} %b", {c, pk_rst, pk_sel, cmp_clk, done, err}));
        prev_ok = 1'b0;
      end else begin
        sa = s_a; sb = s_b; ra = r_a; rb = r_b;
        if (sa > 31 || sb > 31 || ra > 15 || rb > 15)
          violate(M_KNOWN, $sformatf("code out of range: %0d %0d %0d %0d", sa, sb, ra, rb));
        if ((sa != 0 && sb != 0) || (ra != 0 && rb != 0))
          violate(M_SIDE, $sformatf("codes on both sides: s_a %0d s_b %0d r_a %0d r_b %0d", sa, sb, ra, rb));
        if (prev_ok) begin
          {psa, psb, pra, prb} = {27'd0, prev_codes[17:13], 27'd0, prev_codes[12:8],
                                  28'd0, prev_codes[7:4], 28'd0, prev_codes[3:0]};
          if ((psa == 31 && sa == 0) || (psa == 0 && sa == 31) || (psb == 31 && sb == 0) || (psb == 0 && sb == 31))
            violate(M_WRAP, $sformatf("s stepped between 31 and 0: s_a %0d to %0d, s_b %0d to %0d", psa, sa, psb, sb));
          // r's first sweep starts at min(s, 15): a step from 0 to 15 is that start when s >= 15
          if ((prb == 15 && rb == 0) || (pra == 15 && ra == 0) || (prb == 0 && rb == 15 && sa < 15)
              || (pra == 0 && ra == 15 && sb < 15))
            violate(M_WRAP, $sformatf("r stepped between 15 and 0: r_a %0d to %0d, r_b %0d to %0d", pra, ra, prb, rb));
          age = (c != prev_codes) ? 0 : age + 1;
        end
        prev_codes = c;
        prev_ok = 1'b1;
        if (pk_rst && pk_rst_q) violate(M_SLOT, "pk_rst high for two clocks");
        if (cmp_clk && cmp_clk_q) violate(M_SLOT, "cmp_clk high for two clocks");
        if (pk_rst && !pk_rst_q) begin
          if (age < SETTLE) violate(M_SLOT, $sformatf("pk_rst %0d clocks after the codes moved (at least %0d)", age, SETTLE));
          codes_at_rst = c;
          sel_at_rst = pk_sel;
          rst_pulses++;
        end
        if (since_strobe >= 0) since_strobe++;
        if (cmp_clk && !cmp_clk_q) begin
          if (rst_pulses != 1) violate(M_SLOT, $sformatf("%0d pk_rst pulses before a strobe", rst_pulses));
          else if (c != codes_at_rst || pk_sel != sel_at_rst) violate(M_SLOT, "codes or pk_sel moved in the window");
          if (since_strobe > 0 && since_strobe != SLOT)
            violate(M_SLOT, $sformatf("strobes %0d clocks apart", since_strobe));
          since_strobe = 0;
          rst_pulses = 0;
        end
      end
    end
    pk_rst_q = pk_rst;
    cmp_clk_q = cmp_clk;
  end

  // ---- ties between two given codes: each decided by the written hold and the offset's sign ----
  bit          tie_on = 1'b0;
  logic [17:0] tie_p1, tie_p2;       // the two tied codes, as {s_a, s_b, r_a, r_b}
  int          tie_seen, tie_wrong, tie_sel1;
  bit          tie_pend = 1'b0;
  logic        tie_sel;
  string       tie_first;

  always @(posedge cmp_clk) begin : tie_watch
    #10;  // after the model's strobe
    if (tie_on && ch.last_tie && ((ch.codes_a == tie_p1 && ch.codes_b == tie_p2)
                                  || (ch.codes_a == tie_p2 && ch.codes_b == tie_p1))) begin
      tie_pend = 1'b1;
      tie_sel = ch.last_sel;
    end
  end

  // the decision shows at the slot's end: pk_sel toggles if the trial was taken
  always @(posedge pk_rst or posedge done) begin : tie_judge
    bit expect_take, taken;
    if (tie_pend) begin
      tie_pend = 1'b0;
      // at a tie cmp = (0 > off); the logic's better = pk_sel ? cmp : ~cmp
      expect_take = tie_sel ? (0.0 > ch.off) : !(0.0 > ch.off);
      taken = (pk_sel != tie_sel);
      tie_seen++;
      if (tie_sel) tie_sel1++;
      if (taken != expect_take) begin
        if (tie_wrong == 0)
          tie_first = $sformatf("hold %s written, trial %s at %0.3f us", tie_sel ? "B" : "A",
                                taken ? "taken" : "kept out", $realtime / 1.0e3);
        tie_wrong++;
      end
    end
  end

  // ---- checks and their count ----
  int    failures = 0;
  int    case_checks, case_failed;
  string case_why;
  int    worst_clocks = 0;
  string worst_where = "";
  int    runs = 0;

  task automatic check(input bit ok, input string why);
    case_checks++;
    if (!ok) begin
      case_failed++;
      failures++;
      if (case_why == "") case_why = why;
      else case_why = {case_why, "; ", why};
    end
  endtask

  task automatic check_monitors(input string scope);
    for (int m = 0; m < M_N; m++)
      check(mon_bad[m] == 0, $sformatf("%s: %s failed at %0d clocks, first: %s", mon_name[m], scope,
                                       mon_bad[m], mon_first[m]));
  endtask

  // ---- runs ----
  // reset from a clock's falling edge for 3 clocks, released at a falling edge
  task automatic start_run();
    ch.clear();
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
  endtask

  // clocks from release until done is seen (at a falling edge), at most LIMIT
  task automatic wait_done(output int clocks, output bit finished);
    clocks = 0;
    finished = 1'b0;
    while (clocks < LIMIT && !finished) begin
      @(negedge clk);
      clocks++;
      if (done === 1'b1) finished = 1'b1;
    end
  endtask

  task automatic note_time(input int clocks, input string where);
    runs++;
    if (clocks > worst_clocks) begin worst_clocks = clocks; worst_where = where; end
  endtask

  // n clocks after done with cmp as the mode says: every output must hold
  task automatic hold_after_done(input int n, input cmode_t mode, output int moved, output string first);
    logic [22:0] snap, now;
    cmode_t saved;
    saved = cmode;
    cmode = mode;
    snap = {s_a, s_b, r_a, r_b, pk_rst, pk_sel, cmp_clk, done, err};
    moved = 0;
    first = "";
    repeat (n) begin
      @(negedge clk);
      now = {s_a, s_b, r_a, r_b, pk_rst, pk_sel, cmp_clk, done, err};
      if (now !== snap) begin
        if (moved == 0) first = $sformatf("{codes, pk_rst, pk_sel, cmp_clk, done, err} %b became %b", snap, now);
        moved++;
      end
    end
    cmode = saved;
  endtask

  // a full calibration with the checks that every run has; returns the codes and the time
  task automatic calibrate(input string scope, input int hold_n, output int clocks, output bit finished);
    int moved;
    string first;
    monitors_clear();
    mon_on = 1'b1;
    start_run();
    wait_done(clocks, finished);
    check(finished, $sformatf("%s: done not reached in %0d clocks (%0.2f ms)", scope, LIMIT, LIMIT / 1200.0));
    if (finished) begin
      note_time(clocks, scope);
      check(clocks / 1200.0 <= SPEC_MS, $sformatf("%s: %0.3f ms to done (at most %0.1f)", scope,
                                                  clocks / 1200.0, SPEC_MS));
      hold_after_done(hold_n, C_TOGGLE, moved, first);
      check(moved == 0, $sformatf("%s: outputs moved after done at %0d of %0d clocks, first: %s", scope,
                                  moved, hold_n, first));
    end
    mon_on = 1'b0;
    check_monitors(scope);
  endtask

  // ---- the landscape of the case's panel ----
  real land[0:31][0:15];
  int  best_s, best_r;

  task automatic landscape(input int heavy);
    real v;
    best_s = 0; best_r = 0;
    for (int s = 0; s < 32; s++)
      for (int r = 0; r < 16; r++) begin
        if (heavy == 1) ch.held(5'(s), 5'd0, 4'd0, 4'(r), v);
        else ch.held(5'd0, 5'(s), 4'(r), 4'd0, v);
        land[s][r] = v;
        if (v < land[best_s][best_r]) begin best_s = s; best_r = r; end
      end
  endtask

  // is (s, r) no higher than any of its 8 lattice neighbours
  // (no return from inside the loops: Icarus 13 crashes on a return out of a for loop's own scope)
  function automatic bit local_opt(input int s, input int r);
    bit ok;
    ok = 1'b1;
    for (int ds = -1; ds <= 1; ds++)
      for (int dr = -1; dr <= 1; dr++)
        if ((ds != 0 || dr != 0) && s + ds >= 0 && s + ds <= 31 && r + dr >= 0 && r + dr <= 15)
          if (land[s+ds][r+dr] < land[s][r]) ok = 1'b0;
    return ok;
  endfunction

  // where single-code sweeps stop on the landscape (an ideal comparator): from the channel select's s = 1,
  // s up to the first rise (down if the first step up rises), then r from min(s, 15) (first sweep) or from
  // where it is, up or down to the first rise, repeated until no code moves (at most 4 times): the logic's
  // sweeps without its diagonal probes
  task automatic sweeps_stop(output int s, output int r);
    int s0, r0;
    s = 1; r = 0;
    for (int it = 0; it < 4; it++) begin
      s0 = s; r0 = r;
      if (s < 31 && land[s+1][r] < land[s][r]) while (s < 31 && land[s+1][r] < land[s][r]) s++;
      else while (s > 0 && land[s-1][r] < land[s][r]) s--;
      if (it == 0) r = (s > 15) ? 15 : s;
      if (r < 15 && land[s][r+1] < land[s][r]) while (r < 15 && land[s][r+1] < land[s][r]) r++;
      else while (r > 0 && land[s][r-1] < land[s][r]) r--;
      if (s == s0 && r == r0) break;
    end
  endtask

  // the codes the logic ended on, as (s, r) on the side it picked (B when s_b or r_a is not 0)
  task automatic final_codes(output int side, output int s, output int r);
    side = (s_b != 0 || r_a != 0) ? 2 : 1;
    s = (side == 1) ? s_a : s_b;
    r = (side == 1) ? r_b : r_a;
  endtask

  function automatic string mv(input real v);
    return $sformatf("%0.3f mV", v * 1e3);
  endfunction

  // ---- the case kinds ----
  string summary;

  task automatic case_cal(input string name, input int heavy, input real mis, input bit diag);
    int clocks, side, s, r, ps, pr;
    bit finished, prop;
    landscape(heavy);
    if (diag) begin
      // R9: the optimum one diagonal step from where single-code sweeps stop, which no single move leaves
      sweeps_stop(ps, pr);
      prop = ((best_s - ps == 1 && best_r - pr == 1) || (ps - best_s == 1 && pr - best_r == 1));
      if (prop)
        prop = (ps == 0 || land[ps-1][pr] > land[ps][pr]) && (ps == 31 || land[ps+1][pr] > land[ps][pr])
               && (pr == 0 || land[ps][pr-1] > land[ps][pr]) && (pr == 15 || land[ps][pr+1] > land[ps][pr]);
      check(prop, $sformatf("landscape without a diagonal optimum: sweeps stop at (%0d, %0d) %s, optimum (%0d, %0d) %s",
                            ps, pr, mv(land[ps][pr]), best_s, best_r, mv(land[best_s][best_r])));
    end
    ch.configure(heavy, mis, ch.rp, ch.off, ch.droop);
    cmode = C_MODEL;
    calibrate("calibration", HOLD_CLK, clocks, finished);
    final_codes(side, s, r);
    check(err === 1'b0, "err high");
    if (mis > 0.0) check(side == heavy || (s == 0 && r == 0),
                         $sformatf("codes on electrode %s, the mismatch on %s", side == 1 ? "A" : "B",
                                   heavy == 1 ? "A" : "B"));
    if (diag)
      check(s == best_s && r == best_r, $sformatf("ended at (%0d, %0d) %s, not at the diagonal optimum (%0d, %0d) %s",
                                                  s, r, mv(land[s][r]), best_s, best_r, mv(land[best_s][best_r])));
    else
      check(local_opt(s, r) || land[s][r] - land[best_s][best_r] <= TOL_HOLD,
            $sformatf("ended at (%0d, %0d) %s: neither a local optimum over its 8 neighbours nor within %s of the lattice's best (%0d, %0d) %s",
                      s, r, mv(land[s][r]), mv(TOL_HOLD), best_s, best_r, mv(land[best_s][best_r])));
    summary = $sformatf("codes s_a %0d s_b %0d r_a %0d r_b %0d, held %s; lattice best (%0d, %0d) %s; %0.3f ms",
                        s_a, s_b, r_a, r_b, mv(land[s][r]), best_s, best_r, mv(land[best_s][best_r]),
                        clocks / 1200.0);
    if (diag) summary = {summary, $sformatf("; single-code sweeps stop at (%0d, %0d) %s", ps, pr, mv(land[ps][pr]))};
  endtask

  task automatic case_tie(input string name, input int heavy, input real mis, input real rp_lo, input real rp_hi);
    int s1, r1, s2, r2, side, s, r, clocks, n_close;
    real lo, hi, mid, rp_tie;
    longint d;
    bit found, finished;
    // the lattice's best at either end of the bracket
    ch.configure(heavy, mis, rp_lo, ch.off, ch.droop);
    landscape(heavy);
    s1 = best_s; r1 = best_r;
    ch.configure(heavy, mis, rp_hi, ch.off, ch.droop);
    landscape(heavy);
    s2 = best_s; r2 = best_r;
    check((s1 - s2) * (s1 - s2) + (r1 - r2) * (r1 - r2) == 1,
          $sformatf("the bracket's optima (%0d, %0d) and (%0d, %0d) are not axis neighbours", s1, r1, s2, r2));
    // bisect Rp until both hold the same level at the comparator's resolution
    lo = rp_lo; hi = rp_hi; found = 1'b0; rp_tie = rp_lo;
    for (int i = 0; i < 80 && !found; i++) begin
      mid = 0.5 * (lo + hi);
      ch.configure(heavy, mis, mid, ch.off, ch.droop);
      tie_diff(heavy, s1, r1, s2, r2, d);
      if (d == 0) begin found = 1'b1; rp_tie = mid; end
      else if (d < 0) lo = mid;
      else hi = mid;
    end
    check(found, $sformatf("no Rp in [%0.1f, %0.1f] ohm gives (%0d, %0d) and (%0d, %0d) the same level",
                           rp_lo, rp_hi, s1, r1, s2, r2));
    ch.configure(heavy, mis, rp_tie, ch.off, ch.droop);
    landscape(heavy);
    // the two tied codes are the lattice's two best: every other point higher
    n_close = 0;
    for (int ss = 0; ss < 32; ss++)
      for (int rr = 0; rr < 16; rr++)
        if (!((ss == s1 && rr == r1) || (ss == s2 && rr == r2)) && land[ss][rr] <= land[s1][r1]) n_close++;
    check(n_close == 0, $sformatf("%0d lattice points as low as the tie", n_close));
    if (heavy == 1) begin tie_p1 = {5'(s1), 5'd0, 4'd0, 4'(r1)}; tie_p2 = {5'(s2), 5'd0, 4'd0, 4'(r2)}; end
    else begin tie_p1 = {5'd0, 5'(s1), 4'(r1), 4'd0}; tie_p2 = {5'd0, 5'(s2), 4'(r2), 4'd0}; end
    tie_seen = 0; tie_wrong = 0; tie_sel1 = 0; tie_first = ""; tie_pend = 1'b0;
    tie_on = 1'b1;
    cmode = C_MODEL;
    calibrate("calibration", HOLD_CLK, clocks, finished);
    tie_on = 1'b0;
    final_codes(side, s, r);
    check(err === 1'b0, "err high");
    check((s == s1 && r == r1) || (s == s2 && r == r2),
          $sformatf("ended at (%0d, %0d), not on the tie (%0d, %0d) or (%0d, %0d)", s, r, s1, r1, s2, r2));
    check(tie_seen > 0, "the tied codes were never compared");
    check(tie_wrong == 0, $sformatf("%0d of %0d ties not decided by the written hold, first: %s", tie_wrong,
                                    tie_seen, tie_first));
    summary = $sformatf("Rp %0.4f ohm: (%0d, %0d) and (%0d, %0d) at %s; %0d ties compared (%0d with hold B written), offset %0.3f mV; ended at (%0d, %0d); %0.3f ms",
                        rp_tie, s1, r1, s2, r2, mv(land[s1][r1]), tie_seen, tie_sel1, ch.off * 1e3, s, r,
                        clocks / 1200.0);
  endtask

  task automatic tie_diff(input int heavy, input int s1, input int r1, input int s2, input int r2,
                          output longint d);
    real v1, v2;
    if (heavy == 1) begin ch.held(5'(s1), 5'd0, 4'd0, 4'(r1), v1); ch.held(5'(s2), 5'd0, 4'd0, 4'(r2), v2); end
    else begin ch.held(5'd0, 5'(s1), 4'(r1), 4'd0, v1); ch.held(5'd0, 5'(s2), 4'(r2), 4'd0, v2); end
    d = ch.quantum(v1) - ch.quantum(v2);
  endtask

  task automatic case_stuck(input string name, input logic value);
    int clocks;
    bit finished;
    if (value) cmode = C_STUCK1;
    else cmode = C_STUCK0;
    calibrate("calibration", HOLD_CLK, clocks, finished);
    cmode = C_MODEL;
    check(err === 1'b1, "err not high");
    check(done === 1'b1, "done not high");
    check({s_a, s_b, r_a, r_b} === 18'd0, $sformatf("codes %0d %0d %0d %0d, not 0", s_a, s_b, r_a, r_b));
    summary = $sformatf("done and err after %0d clocks (%0d slots), codes %0d %0d %0d %0d", clocks,
                        clocks / SLOT, s_a, s_b, r_a, r_b);
  endtask

  task automatic case_reset(input string name, input int heavy, input real mis, input int at);
    int clocks, ref_clocks, k;
    bit finished, ref_done;
    logic [17:0] ref_codes;
    logic ref_err;
    logic [22:0] outs;
    string where;
    ch.configure(heavy, mis, ch.rp, ch.off, ch.droop);
    cmode = C_MODEL;
    calibrate("reference", HOLD_CLK, ref_clocks, ref_done);
    ref_codes = codes();
    ref_err = err;
    // the run to be interrupted
    monitors_clear();
    mon_on = 1'b1;
    start_run();
    k = 0;
    if (at >= 0) begin
      while (k < at && done !== 1'b1) begin @(negedge clk); k++; end
      check(done !== 1'b1, $sformatf("done before clock %0d: the reset is not in mid-calibration", at));
    end else begin
      wait_done(clocks, finished);
      repeat (100) @(negedge clk);
    end
    // pulled low 200 ns after a rising edge, at no edge
    @(posedge clk);
    #200;
    rst_n = 1'b0;
    #1;
    outs = {s_a, s_b, r_a, r_b, pk_rst, pk_sel, cmp_clk, done, err};
    check(outs === 23'd0, $sformatf("outputs 1 ns after rst_n fell: {codes, pk_rst, pk_sel, cmp_clk, done, err} %b, not 0", outs));
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    wait_done(clocks, finished);
    mon_on = 1'b0;
    check_monitors("interrupted run");
    check(finished, $sformatf("done not reached in %0d clocks after the second release", LIMIT));
    if (finished) note_time(clocks, "reset case");
    check(codes() === ref_codes && err === ref_err,
          $sformatf("codes %0d %0d %0d %0d err %b after the reset, reference %0d %0d %0d %0d err %b",
                    s_a, s_b, r_a, r_b, err, ref_codes[17:13], ref_codes[12:8], ref_codes[7:4],
                    ref_codes[3:0], ref_err));
    if (at >= 0) where = $sformatf("at clock %0d", at);
    else where = "100 clocks after done";
    summary = $sformatf("reset %s, then codes %0d %0d %0d %0d in %0.3f ms as the reference's",
                        where, s_a, s_b, r_a, r_b, clocks / 1200.0);
  endtask

  task automatic case_adversary(input string name, input cmode_t mode, input int n);
    int clocks, worst, n_err, n_late, moved, bad[M_N];
    string first, hold_first, late_first, mfirst[M_N];
    bit finished;
    worst = 0; n_err = 0; n_late = 0; hold_first = ""; late_first = "";
    for (int m = 0; m < M_N; m++) begin bad[m] = 0; mfirst[m] = ""; end
    for (int seed = 1; seed <= n; seed++) begin
      lfsr = 16'(seed * 40503 + 1);
      if (lfsr == 16'd0) lfsr = 16'd1;
      cmode = mode;
      monitors_clear();
      mon_on = 1'b1;
      start_run();
      wait_done(clocks, finished);
      if (!finished || clocks / 1200.0 > SPEC_MS) begin
        if (n_late == 0) begin
          if (finished) late_first = $sformatf("seed %0d: %0.3f ms", seed, clocks / 1200.0);
          else late_first = $sformatf("seed %0d: never done", seed);
        end
        n_late++;
      end
      if (finished) begin
        note_time(clocks, $sformatf("%s seed %0d", name, seed));
        if (clocks > worst) worst = clocks;
        if (err) n_err++;
        hold_after_done(HOLD_ADV, C_LFSR, moved, first);
        if (moved != 0 && hold_first == "") hold_first = $sformatf("seed %0d: %s", seed, first);
      end
      mon_on = 1'b0;
      for (int m = 0; m < M_N; m++)
        if (mon_bad[m] != 0) begin
          if (bad[m] == 0) mfirst[m] = $sformatf("seed %0d: %s", seed, mon_first[m]);
          bad[m] += mon_bad[m];
        end
    end
    cmode = C_MODEL;
    check(n_late == 0, $sformatf("%0d of %0d runs late or never done, first: %s", n_late, n, late_first));
    check(hold_first == "", $sformatf("outputs moved after done, %s", hold_first));
    for (int m = 0; m < M_N; m++)
      check(bad[m] == 0, $sformatf("%s failed at %0d clocks, first: %s", mon_name[m], bad[m], mfirst[m]));
    summary = $sformatf("%0d runs, %0d ended with err, worst %0d clocks (%0.3f ms)", n, n_err, worst, worst / 1200.0);
  endtask

  task automatic case_hold(input string name, input int heavy, input real mis, input int n);
    int clocks, moved;
    bit finished;
    string first;
    ch.configure(heavy, mis, ch.rp, ch.off, ch.droop);
    cmode = C_MODEL;
    calibrate("calibration", HOLD_CLK, clocks, finished);
    hold_after_done(n, C_TOGGLE, moved, first);
    check(done === 1'b1, "done not high");
    check(moved == 0, $sformatf("outputs moved at %0d of %0d clocks after done, first: %s", moved, n, first));
    summary = $sformatf("codes %0d %0d %0d %0d, err %b held over %0d clocks after done with cmp toggling",
                        s_a, s_b, r_a, r_b, err, n);
  endtask

  task automatic case_time(input string name);
    check(runs > 0, "no run before this case");
    check(worst_clocks / 1200.0 <= SPEC_MS, $sformatf("worst %0.3f ms (%s), over %0.1f", worst_clocks / 1200.0,
                                                      worst_where, SPEC_MS));
    check(worst_clocks <= BOUND, $sformatf("worst %0d clocks (%s), over the analytic bound %0d", worst_clocks,
                                           worst_where, BOUND));
    summary = $sformatf("worst %0d clocks, %0.3f ms (%s) over %0d runs; analytic bound %0d clocks, %0.3f ms; specification %0.1f ms",
                        worst_clocks, worst_clocks / 1200.0, worst_where, runs, BOUND, BOUND / 1200.0, SPEC_MS);
  endtask

  // ---- the case file ----
  function automatic real tt_or(input string text, input real tt, input real scale);
    real v;
    if (text == "tt") return tt;
    if ($sscanf(text, "%f", v) != 1) $fatal(1, "tb_kscc_cal: not a number or tt: %s", text);
    return v * scale;
  endfunction

  initial begin : cases
    string path, line, name, kind, side_t, off_t, droop_t, arg_t;
    real mis_pct, rp, off, droop;
    int fd, n, heavy, arg, ncases;
    if (!$value$plusargs("cases=%s", path)) $fatal(1, "tb_kscc_cal: no +cases=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tb_kscc_cal: can't read %s", path);
    ncases = 0;
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      n = $sscanf(line, "%s %s %s %f %f %s %s %s", name, kind, side_t, mis_pct, rp, off_t, droop_t, arg_t);
      if (n != 8) $fatal(1, "tb_kscc_cal: %s: not a case line (%0d fields): %s", path, n, line);
      if (side_t == "A") heavy = 1;
      else if (side_t == "B") heavy = 2;
      else $fatal(1, "tb_kscc_cal: %s: side %s is not A or B", name, side_t);
      off = tt_or(off_t, ch.cmp_off, 1e-3);
      droop = tt_or(droop_t, ch.md_droop, 1.0);
      arg = -1;
      if (arg_t != "-" && arg_t != "done" && $sscanf(arg_t, "%d", arg) != 1)
        $fatal(1, "tb_kscc_cal: %s: arg %s", name, arg_t);
      ch.configure(heavy, mis_pct / 100.0, rp, off, droop);
      case_checks = 0; case_failed = 0; case_why = ""; summary = "";
      // (Icarus does not take a string as a case expression)
      if (kind == "cal") case_cal(name, heavy, mis_pct / 100.0, 1'b0);
      else if (kind == "diagonal") case_cal(name, heavy, mis_pct / 100.0, 1'b1);
      else if (kind == "tie") begin
        if (arg <= 0) $fatal(1, "tb_kscc_cal: %s: the tie needs the bracket's upper Rp as arg", name);
        case_tie(name, heavy, mis_pct / 100.0, rp, real'(arg));
      end
      else if (kind == "stuck0") case_stuck(name, 1'b0);
      else if (kind == "stuck1") case_stuck(name, 1'b1);
      else if (kind == "reset") begin
        if (arg < 0 && arg_t != "done") $fatal(1, "tb_kscc_cal: %s: reset needs a clock or done", name);
        case_reset(name, heavy, mis_pct / 100.0, arg);
      end
      else if (kind == "lfsr") case_adversary(name, C_LFSR, arg);
      else if (kind == "lfsr_pass") case_adversary(name, C_LFSR_PASS, arg);
      else if (kind == "better_pass") case_adversary(name, C_BETTER_PASS, arg);
      else if (kind == "never") case_adversary(name, C_NEVER, arg);
      else if (kind == "hold") case_hold(name, heavy, mis_pct / 100.0, arg);
      else if (kind == "time") case_time(name);
      else $fatal(1, "tb_kscc_cal: %s: unknown kind %s", name, kind);
      if (case_failed == 0) $display("PASS %s (%0d checks): %s", name, case_checks, summary);
      else $display("FAIL %s (%0d of %0d checks): %s | %s", name, case_failed, case_checks, case_why, summary);
      ncases++;
    end
    $fclose(fd);
    if (ncases == 0) $fatal(1, "tb_kscc_cal: %s holds no case", path);
    $display("cases run: %0d", ncases);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
