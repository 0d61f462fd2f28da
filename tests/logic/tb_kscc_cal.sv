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
// Every run is followed slot by slot by the sequence of the logic's head comment (the q_ model below), fed
// with the comparator's answer that the logic reads: each slot's codes, pk_sel, done, err and the number
// of slots must match it. The timing checks take the logic's parameters from the instance.
//
// The landscape of a case is the detector's held level at every lattice point of one heavy side, L(s, r):
// s 0..31 on the heavy side, r -15..15 (r >= 0 on the light side, r < 0 on the heavy side).
//
// Time from release to done, the analytic bound (C = COARSE, E = COARSE_EXTRA, M = MAX_ITER):
//   start: channel select (2 slots), comparator check (3 slots)                                 5 slots
//   coarse line: at most NL = ceil(31 / C) trials (each accepted one moves s up by C or to 31, the first
//     rejected one ends them)                                                                   NL slots
//   first diagonal: at most C - 1 steps up, or one rejected step up and C - 1 down                C slots
//   first r sweep: its measure slot; coarse trials, at most NR = 1 + ceil(29 / C) (up from r0 to 15, or one
//     rejected up and down from r0 <= 14 to -15); then single steps, at most 30 (the other 30 codes of r)
//                                                                                         1 + NR + 30 slots
//   s sweep: its measure slot and at most 31 trials (the other 31 codes of s)                   32 slots
//   each later iteration: diagonal (at most 30 trials: a diagonal holds at most 31 points), r sweep
//     (31), s sweep (32)                                                                         93 slots
//   sequence: 5 + NL + C + (1 + NR + 30) + 32 + (M - 1) x 93 slots, at C = 4 (NL = 8, NR = 9) and M = 4
//   368 slots, at SLOT = 48 and E = 8 over the specification's 8 ms, so the logic also stops at MAX_SLOTS
//   slots.
//   Long slots (SLOT + E clocks): the coarse trials and the slot after each coarse search, at most
//   NL + NR + 2.
//   Bound: min(sequence, MAX_SLOTS) x SLOT + (NL + NR + 2) x E + 3 clocks (the synchroniser's two, done
//   registered one; clocks counted at the falling edges from release); at the defaults (MAX_SLOTS =
//   (9216 - (NL + NR + 2) x E) / SLOT = 188) 188 x 48 + 19 x 8 + 3 = 9179 clocks, 7.649 ms. The case kind
//   `time` prints the bound and checks the worst run against it and the bound against the specification.
`timescale 1ns / 1ps
module tb_kscc_cal;
  localparam real   T_CLK     = 1.0e3 / 1.2;        // ns, 1.2 MHz
  localparam int    LIMIT     = 15000;              // clocks (12.5 ms) before a run counts as never done
  localparam real   SPEC_MS   = 8.0;                // the specification's bound on the time to done
  localparam int    DRIVE     = 8;                  // clocks a drive period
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
  logic       pk_rst, pk_sel, cmp_clk, servo_hold, done, err;
  logic       cmp_model;

  always #(T_CLK / 2.0) clk = ~clk;

  kscc_cal dut (.clk, .rst_n, .cmp, .s_a, .s_b, .r_a, .r_b, .pk_rst, .pk_sel, .cmp_clk, .servo_hold, .done, .err);
  kscc_chan_bhv ch (.s_a, .s_b, .r_a, .r_b, .pk_rst, .pk_sel, .cmp_clk, .cmp(cmp_model));

  // ---- the logic's parameters ----
  int p_slot, p_rst, p_strobe, p_coarse, p_extra, p_iter, p_budget, p_chk;
  int n_line, n_rc, n_long, seq_bound, bound_slots, bound;  // slots (5 of them), clocks

  task automatic read_parameters();
    p_slot   = dut.SLOT;
    p_rst    = dut.T_RST;
    p_strobe = dut.T_STROBE;
    p_coarse = dut.COARSE;
    p_extra  = dut.COARSE_EXTRA;
    p_iter   = dut.MAX_ITER;
    p_budget = dut.MAX_SLOTS;
    p_chk    = dut.S_CHK;
    n_line = (30 + p_coarse) / p_coarse;
    n_rc = (28 + p_coarse) / p_coarse + 1;
    seq_bound = 5 + n_line + p_coarse + (1 + n_rc + 30) + 32 + (p_iter - 1) * 93;
    bound_slots = (seq_bound < p_budget) ? seq_bound : p_budget;
    n_long = n_line + n_rc + 2;
    bound = bound_slots * p_slot + n_long * p_extra + 3;
  endtask

  // ---- the sequence as specified, one step a slot ----
  typedef enum {Q_CH0, Q_CH1, Q_CHK1, Q_REF, Q_CHK2, Q_LINE, Q_D_UP, Q_D_DN, Q_R_MEAS, Q_R_CUP, Q_R_CDN,
                Q_R_UP, Q_R_DN, Q_S_MEAS, Q_S_UP, Q_S_DN, Q_DONE} qstate_t;
  qstate_t q_state;
  int      q_s, q_r, q_ts, q_tr;        // best and trial point, r signed
  bit      q_chb, q_sel, q_moved, q_fail;
  int      q_steps;                     // the running trial's steps from its sweep's start
  bit      q_post;                      // the last slot was a coarse trial
  bit      q_cs, q_cr, q_cd;            // confirmation flags of the point
  int      q_iter, q_slots, q_clocks;   // q_clocks: the clocks of the slots ended
  int      q_start_s[16], q_start_r[16];
  bit      q_by_cycle, q_by_conf, q_by_iter, q_by_budget;
  int      q_cycle_to;                  // the iteration whose start the cycle returned to
  string   q_last_end;                  // the phase that ended in the last slot
  int      q_diag_moves;                // diagonal steps taken, first iteration

  task automatic q_reset();
    q_state = Q_CH0;
    q_s = 0; q_r = 0; q_ts = 0; q_tr = 0;
    q_chb = 1'b0; q_sel = 1'b0; q_moved = 1'b0; q_fail = 1'b0; q_steps = 1; q_post = 1'b0;
    q_cs = 1'b0; q_cr = 1'b0; q_cd = 1'b0;
    q_iter = 0; q_slots = 0; q_clocks = 0;
    q_by_cycle = 1'b0; q_by_conf = 1'b0; q_by_iter = 1'b0; q_by_budget = 1'b0;
    q_cycle_to = -1; q_last_end = ""; q_diag_moves = 0;
  endtask

  function automatic bit q_check();
    return q_state == Q_CHK1 || q_state == Q_CHK2;
  endfunction

  function automatic bit q_coarse();
    return q_state == Q_LINE || q_state == Q_R_CUP || q_state == Q_R_CDN;
  endfunction

  // the extra settling clocks of the running slot: a coarse trial's and the next one's
  function automatic int q_ofs();
    return (q_coarse() || q_post) ? p_extra : 0;
  endfunction

  function automatic bit q_forced();
    return q_state == Q_CH0 || q_state == Q_REF || q_state == Q_R_MEAS || q_state == Q_S_MEAS;
  endfunction

  // the output codes {s_a, s_b, r_a, r_b} of side (0: A heavy) at the point (s, r)
  function automatic logic [17:0] encode(input bit side_b, input int s, input int r);
    logic [4:0] sa, sb;
    logic [3:0] ra, rb;
    sa = side_b ? 5'd0 : 5'(s);
    sb = side_b ? 5'(s) : 5'd0;
    ra = 4'd0; rb = 4'd0;
    if ((r > 0) != side_b) rb = 4'(r < 0 ? -r : r);   // on B: r > 0 with A heavy, r < 0 with B heavy
    else ra = 4'(r < 0 ? -r : r);
    return {sa, sb, ra, rb};
  endfunction

  // the codes of the running slot
  function automatic logic [17:0] q_codes();
    if (q_check()) return q_chb ? {5'(p_chk), 5'd0, 4'd0, 4'd0} : {5'd0, 5'(p_chk), 4'd0, 4'd0};
    return encode(q_chb, q_ts, q_tr);
  endfunction

  function automatic string q_stop();
    string t;
    t = "";
    if (q_fail) t = "comparator check failed";
    if (q_by_cycle) t = $sformatf("cycle to the start of iteration %0d", q_cycle_to + 1);
    if (q_by_conf) t = {t, t == "" ? "" : ", ", "confirmed after the ", q_last_end};
    if (q_by_iter) t = {t, t == "" ? "" : ", ", "last iteration"};
    if (q_by_budget) t = {t, t == "" ? "" : ", ", "slot budget"};
    return t;
  endfunction

  // the end of the slot: better as the logic reads it
  task automatic q_step(input bit better);
    bit acc, d_go, r_go, d_end, r_end, s_end, cut, reach, move, stop, diag;
    int s, r, ts, tr, ls, lr, cup, cdn;
    qstate_t nx;
    acc = q_forced() || (better && !q_check());
    s = acc ? q_ts : q_s;
    r = acc ? q_tr : q_r;
    ls = (s + p_coarse > 31) ? 31 : s + p_coarse;          // the coarse line's next trial
    lr = (s + p_coarse > 15) ? 15 : s + p_coarse;
    cup = (r + p_coarse > 15) ? 15 : r + p_coarse;         // the coarse r trials
    cdn = (r - p_coarse < -15) ? -15 : r - p_coarse;
    reach = (q_iter == 0 && q_steps == p_coarse - 1);       // the first diagonal's last step
    nx = q_state; ts = s; tr = r;
    d_go = 1'b0; r_go = 1'b0; d_end = 1'b0; r_end = 1'b0; s_end = 1'b0; cut = 1'b0;
    diag = (q_state == Q_D_UP || q_state == Q_D_DN);
    case (q_state)
      Q_CH0: begin nx = Q_CH1; ts = 1; end
      Q_CH1: begin q_chb = !better; nx = Q_CHK1; end
      Q_CHK1: nx = Q_REF;
      Q_REF: nx = Q_CHK2;
      Q_CHK2: begin nx = Q_LINE; ts = ls; tr = lr; end
      Q_LINE:
        if (better && s < 31) begin ts = ls; tr = lr; end
        else d_go = 1'b1;
      Q_D_UP:
        if (better && reach) begin d_end = 1'b1; cut = 1'b1; end
        else if (better && s < 31 && r < 15) begin ts = s + 1; tr = r + 1; end
        else if (!better && !q_moved && s > 0 && r > -15) begin nx = Q_D_DN; ts = s - 1; tr = r - 1; end
        else d_end = 1'b1;
      Q_D_DN:
        if (better && reach) begin d_end = 1'b1; cut = 1'b1; end
        else if (better && s > 0 && r > -15) begin ts = s - 1; tr = r - 1; end
        else d_end = 1'b1;
      Q_R_MEAS:
        if (q_iter == 0 && r < 15) begin nx = Q_R_CUP; tr = cup; end
        else if (q_iter == 0) begin nx = Q_R_CDN; tr = cdn; end
        else r_go = 1'b1;
      Q_R_CUP:
        if (better && r < 15) tr = cup;
        else if (!better && !q_moved && r > -15) begin nx = Q_R_CDN; tr = cdn; end
        else r_go = 1'b1;
      Q_R_CDN:
        if (better && r > -15) tr = cdn;
        else r_go = 1'b1;
      Q_R_UP:
        if (better && r < 15) tr = r + 1;
        else if (!better && !q_moved && r > -15) begin nx = Q_R_DN; tr = r - 1; end
        else r_end = 1'b1;
      Q_R_DN:
        if (better && r > -15) tr = r - 1;
        else r_end = 1'b1;
      Q_S_MEAS:
        if (s < 31) begin nx = Q_S_UP; ts = s + 1; end
        else begin nx = Q_S_DN; ts = s - 1; end
      Q_S_UP:
        if (better && s < 31) ts = s + 1;
        else if (!better && !q_moved && s > 0) begin nx = Q_S_DN; ts = s - 1; end
        else s_end = 1'b1;
      Q_S_DN:
        if (better && s > 0) ts = s - 1;
        else s_end = 1'b1;
      default: ;
    endcase
    if (r_go) begin
      if (r < 15) begin nx = Q_R_UP; tr = r + 1; end
      else begin nx = Q_R_DN; tr = r - 1; end
    end
    if (r_end) begin nx = Q_S_MEAS; ts = s; tr = r; q_last_end = "r sweep"; end
    move = acc && (q_ts != q_s || q_tr != q_r);
    if (move && diag && q_iter == 0) q_diag_moves++;
    stop = 1'b0;
    if (s_end) begin
      q_last_end = "s sweep";
      for (int k = 0; k <= q_iter; k++)
        if (q_cycle_to < 0 && q_start_s[k] == s && q_start_r[k] == r) q_cycle_to = k;
      if (q_cycle_to >= 0) begin stop = 1'b1; q_by_cycle = 1'b1; end
      else if (q_iter == p_iter - 1) begin stop = 1'b1; q_by_iter = 1'b1; end
      else d_go = 1'b1;
    end
    if (d_go) begin
      if (s < 31 && r < 15) begin nx = Q_D_UP; ts = s + 1; tr = r + 1; end
      else if (s > 0 && r > -15) begin nx = Q_D_DN; ts = s - 1; tr = r - 1; end
      else d_end = 1'b1;
    end
    if (d_end) begin
      nx = Q_R_MEAS; ts = s; tr = r;
      if (!s_end) q_last_end = cut ? "diagonal (cut)" : "diagonal";
    end
    q_cs = (q_cs && !move) || s_end;
    q_cr = (q_cr && !move) || r_end;
    q_cd = (q_cd && !move) || (d_end && !cut);
    if (q_cs && q_cr && q_cd) begin stop = 1'b1; q_by_conf = 1'b1; end
    if (!stop && q_slots + 1 == p_budget) begin stop = 1'b1; q_by_budget = 1'b1; end
    if (stop) begin nx = Q_DONE; ts = s; tr = r; end
    if (q_check() && better) begin
      q_fail = 1'b1;
      nx = Q_DONE; ts = 0; tr = 0;
    end
    if (q_state == Q_CH1) begin q_start_s[0] = better ? 1 : 0; q_start_r[0] = 0; end
    if (s_end && !stop) begin
      q_iter++;
      q_start_s[q_iter] = s;
      q_start_r[q_iter] = r;
    end
    q_moved = (nx == q_state) && acc && !q_forced();
    q_steps = (nx != q_state) ? 1 : (q_steps == p_coarse - 1) ? q_steps : q_steps + 1;
    if (acc) begin q_s = q_ts; q_r = q_tr; q_sel = !q_sel; end
    q_clocks += p_slot + q_ofs();
    q_post = q_coarse();
    q_ts = ts; q_tr = tr;
    q_state = nx;
    q_slots++;
  endtask

  // ---- the comparator that the case sets ----
  typedef enum {C_MODEL, C_STUCK0, C_STUCK1, C_LFSR, C_LFSR_PASS, C_BETTER_PASS, C_NEVER, C_WALK, C_TOGGLE} cmode_t;
  cmode_t      cmode = C_MODEL;
  logic [15:0] lfsr = 16'h0001;
  logic        adv = 1'b0;          // an adversary's decision, taken at each strobe
  logic        tog = 1'b0;
  always @(posedge clk) tog <= ~tog;

  // the walker: better in every trial but the check's and, from the second iteration on, a step up onto
  // s = 31 or r = 15 or a diagonal step up, so that each sweep crosses the range and no iteration ends on
  // an earlier start
  function automatic bit walk_wants();
    if (q_check()) return 1'b0;
    if (q_iter == 0) return 1'b1;
    if (q_state == Q_S_UP && q_ts == 31) return 1'b0;
    if (q_state == Q_R_UP && q_tr == 15) return 1'b0;
    if (q_state == Q_D_UP) return 1'b0;
    return 1'b1;
  endfunction

  always @(posedge cmp_clk) begin : adversary
    logic want;  // the adversary's wish: the trial better (the logic's better = pk_sel ? cmp : ~cmp,
                 // so better when cmp == pk_sel)
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};   // x^16 + x^14 + x^13 + x^11 + 1
    case (cmode)
      C_LFSR:        adv <= #5 lfsr[0];
      C_LFSR_PASS:   begin want = lfsr[0] && !q_check(); adv <= #5 (want ? pk_sel : ~pk_sel); end
      C_BETTER_PASS: begin want = !q_check();            adv <= #5 (want ? pk_sel : ~pk_sel); end
      C_WALK:        begin want = walk_wants();          adv <= #5 (want ? pk_sel : ~pk_sel); end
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
  localparam int M_KNOWN = 0, M_SIDE = 1, M_SLOT = 2, M_RELEASE = 3, M_SEQ = 4, M_N = 5;
  string       mon_name[M_N] = '{"codes known and in range", "s and r each on one side", "slot timing",
                                 "release timing and servo_hold", "sequence as specified"};
  bit          mon_on = 1'b0;
  int          mon_bad[M_N];
  string       mon_first[M_N];
  logic [17:0] prev_codes;
  bit          prev_ok = 1'b0;
  int          age = 0;              // clocks since the codes last moved
  int          rel = 0;              // rising edges since rst_n rose (counted at the rising edge, so that
                                     // a release at a falling edge races nothing)
  int          since_strobe = -1;    // clocks since the last strobe (-1: none since reset)
  int          slot_at = 3;          // rel at which the running slot's codes appear
  int          strobes = 0;          // strobes since release
  int          rst_pulses = 0;       // pk_rst pulses since the last strobe
  int          rst_at = -1;          // rel of the last pk_rst
  logic [17:0] codes_at_rst;
  logic        sel_at_rst;
  logic        pk_rst_q = 1'b0, cmp_clk_q = 1'b0, done_q = 1'b0;

  function automatic logic [17:0] codes();
    return {s_a, s_b, r_a, r_b};
  endfunction

  function automatic string show(input logic [17:0] c);
    return $sformatf("%0d %0d %0d %0d", c[17:13], c[12:8], c[7:4], c[3:0]);
  endfunction

  task automatic violate(input int m, input string what);
    if (mon_bad[m] == 0) mon_first[m] = $sformatf("%s at %0.3f us", what, $realtime / 1.0e3);
    mon_bad[m]++;
  endtask

  task automatic monitors_clear();
    for (int m = 0; m < M_N; m++) begin mon_bad[m] = 0; mon_first[m] = ""; end
  endtask

  always @(posedge clk) rel = rst_n ? rel + 1 : 0;

  always @(negedge clk) begin : monitor
    logic [17:0] c;
    int sa, sb, ra, rb;
    bit better;
    if (mon_on && (!rst_n || rel == 0)) begin
      prev_ok = 1'b0; age = 0; since_strobe = -1; strobes = 0; rst_pulses = 0; rst_at = -1; slot_at = 3;
      q_reset();
    end else if (mon_on) begin
      c = codes();
      // (Icarus 13 takes an if on $isunknown as true whatever it returns: reduction XOR is x on any x or z)
      if ((^{c, pk_rst, pk_sel, cmp_clk, servo_hold, done, err}) === 1'bx) begin
        violate(M_KNOWN, $sformatf("unknown output bits: {codes, pk_rst, pk_sel, cmp_clk, servo_hold, done, err} %b",
                                   {c, pk_rst, pk_sel, cmp_clk, servo_hold, done, err}));
        prev_ok = 1'b0;
      end else begin
        sa = s_a; sb = s_b; ra = r_a; rb = r_b;
        if (sa > 31 || sb > 31 || ra > 15 || rb > 15)
          violate(M_KNOWN, $sformatf("code out of range: %0d %0d %0d %0d", sa, sb, ra, rb));
        if ((sa != 0 && sb != 0) || (ra != 0 && rb != 0))
          violate(M_SIDE, $sformatf("codes on both sides: s_a %0d s_b %0d r_a %0d r_b %0d", sa, sb, ra, rb));
        // release: servo_hold from the third edge (the synchroniser's two) until done
        if (servo_hold !== (rel >= 3 && !done))
          violate(M_RELEASE, $sformatf("servo_hold %b at edge %0d after release, done %b", servo_hold, rel, done));
        // codes move at clock 1 of a slot only, a whole number of drive periods apart
        if (prev_ok && c != prev_codes) begin
          if (rel != slot_at || (rel - 3) % DRIVE != 0)
            violate(M_SLOT, $sformatf("codes moved at edge %0d after release, not at clock 1 of a slot (edge %0d)",
                                      rel, slot_at));
          age = 0;
        end else if (prev_ok) age++;
        prev_codes = c;
        prev_ok = 1'b1;
        if (pk_rst && pk_rst_q) violate(M_SLOT, "pk_rst high for two clocks");
        if (cmp_clk && cmp_clk_q) violate(M_SLOT, "cmp_clk high for two clocks");
        if (pk_rst && !pk_rst_q) begin
          if (age < p_rst - 1 + q_ofs())
            violate(M_SLOT, $sformatf("pk_rst %0d clocks after the codes moved (at least %0d)", age,
                                      p_rst - 1 + q_ofs()));
          codes_at_rst = c;
          sel_at_rst = pk_sel;
          rst_pulses++;
          rst_at = rel;
        end
        if (since_strobe >= 0) since_strobe++;
        if (cmp_clk && !cmp_clk_q) begin
          if (rst_pulses != 1) violate(M_SLOT, $sformatf("%0d pk_rst pulses before a strobe", rst_pulses));
          else if (c != codes_at_rst || pk_sel != sel_at_rst) violate(M_SLOT, "codes or pk_sel moved in the window");
          else if (rel - rst_at != p_strobe - p_rst)
            violate(M_SLOT, $sformatf("strobe %0d clocks after pk_rst (%0d)", rel - rst_at, p_strobe - p_rst));
          if (rel != slot_at + p_strobe - 1 + q_ofs())
            violate(M_SLOT, $sformatf("strobe at edge %0d, its slot from edge %0d (%s): not at T_STROBE + %0d", rel,
                                      slot_at, q_state.name(), q_ofs()));
          if (strobes == 0 && rel != p_strobe + 2)
            violate(M_RELEASE, $sformatf("first strobe at edge %0d after release, not %0d (T_STROBE and the synchroniser's two)",
                                         rel, p_strobe + 2));
          // the slot as specified
          if (q_state == Q_DONE) violate(M_SEQ, $sformatf("a strobe after the sequence's end (slot %0d)", q_slots + 1));
          else begin
            if (c != q_codes())
              violate(M_SEQ, $sformatf("slot %0d (%s): codes %s, specified %s", q_slots + 1, q_state.name(), show(c),
                                       show(q_codes())));
            if (pk_sel != q_sel)
              violate(M_SEQ, $sformatf("slot %0d (%s): pk_sel %b, specified %b", q_slots + 1, q_state.name(), pk_sel, q_sel));
          end
          since_strobe = 0;
          rst_pulses = 0;
          strobes++;
        end
        // the slot's result, read at its last clock as the logic reads it
        if (since_strobe == p_slot - 1 - p_strobe && q_state != Q_DONE) begin
          better = q_sel ? cmp : !cmp;
          slot_at += p_slot + q_ofs();
          q_step(better);
        end
        if (done && !done_q) begin
          if (q_state != Q_DONE) violate(M_SEQ, $sformatf("done after %0d slots, the sequence goes on", strobes));
          else if (strobes != q_slots || c != q_codes() || err != q_fail)
            violate(M_SEQ, $sformatf("done after %0d slots with codes %s err %b, specified %0d slots, codes %s err %b",
                                     strobes, show(c), err, q_slots, show(q_codes()), q_fail));
        end
      end
    end
    pk_rst_q = pk_rst;
    cmp_clk_q = cmp_clk;
    done_q = done;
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
                                taken ? "taken" : "kept", $realtime / 1.0e3);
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
  // reset from a clock's falling edge for 3 clocks, released lead ns before a rising edge (half a clock:
  // at the falling edge)
  task automatic start_run(input real lead = T_CLK / 2.0);
    ch.clear();
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    @(posedge clk);
    #(T_CLK - lead);
    rst_n = 1'b1;
  endtask

  // clocks (falling edges) from release until done is seen, at most LIMIT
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
    logic [23:0] snap, now;
    cmode_t saved;
    saved = cmode;
    cmode = mode;
    snap = {s_a, s_b, r_a, r_b, pk_rst, pk_sel, cmp_clk, servo_hold, done, err};
    moved = 0;
    first = "";
    repeat (n) begin
      @(negedge clk);
      now = {s_a, s_b, r_a, r_b, pk_rst, pk_sel, cmp_clk, servo_hold, done, err};
      if (now !== snap) begin
        if (moved == 0)
          first = $sformatf("{codes, pk_rst, pk_sel, cmp_clk, servo_hold, done, err} %b became %b", snap, now);
        moved++;
      end
    end
    cmode = saved;
  endtask

  // a full calibration with the checks that every run has; returns the time
  task automatic calibrate(input string scope, input int hold_n, output int clocks, output bit finished,
                           input real lead = T_CLK / 2.0);
    int moved;
    string first;
    monitors_clear();
    mon_on = 1'b1;
    start_run(lead);
    wait_done(clocks, finished);
    check(finished, $sformatf("%s: done not reached in %0d clocks (%0.2f ms)", scope, LIMIT, LIMIT / 1200.0));
    if (finished) begin
      note_time(clocks, scope);
      check(clocks / 1200.0 <= SPEC_MS, $sformatf("%s: %0.3f ms to done (at most %0.1f)", scope,
                                                  clocks / 1200.0, SPEC_MS));
      check(clocks == q_clocks + 3, $sformatf("%s: %0d clocks to done, %0d expected (%0d slots and 3)",
                                              scope, clocks, q_clocks + 3, q_slots));
      hold_after_done(hold_n, C_TOGGLE, moved, first);
      check(moved == 0, $sformatf("%s: outputs moved after done at %0d of %0d clocks, first: %s", scope,
                                  moved, hold_n, first));
    end
    mon_on = 1'b0;
    check_monitors(scope);
  endtask

  // ---- the landscape of the case's panel ----
  real land[0:31][0:30];   // L(s, r) at land[s][r + 15]
  int  best_s, best_r;

  task automatic landscape(input int heavy);
    real v;
    logic [17:0] c;
    best_s = 0; best_r = 0;
    for (int s = 0; s < 32; s++)
      for (int r = -15; r <= 15; r++) begin
        c = encode(heavy == 2, s, r);
        ch.held(c[17:13], c[12:8], c[7:4], c[3:0], v);
        land[s][r+15] = v;
        if (v < land[best_s][best_r+15]) begin best_s = s; best_r = r; end
      end
  endtask

  function automatic real lv(input int s, input int r);
    return land[s][r+15];
  endfunction

  // is (s, r) no higher than any of its 8 lattice neighbours
  // (no return from inside the loops: Icarus 13 crashes on a return out of a for loop's own scope)
  function automatic bit local_opt(input int s, input int r);
    bit ok;
    ok = 1'b1;
    for (int ds = -1; ds <= 1; ds++)
      for (int dr = -1; dr <= 1; dr++)
        if ((ds != 0 || dr != 0) && s + ds >= 0 && s + ds <= 31 && r + dr >= -15 && r + dr <= 15)
          if (lv(s + ds, r + dr) < lv(s, r)) ok = 1'b0;
    return ok;
  endfunction

  // where the single-code sweeps stop on the landscape without the coarse line and the diagonal (an ideal
  // comparator): from the channel select's point, the r sweep (in the first iteration coarse trials r + C
  // to the first rise, r - C if the first rises, then single steps) and the s sweep, each up or down to the
  // first rise, until no code moves (at most MAX_ITER times)
  task automatic sweeps_stop(output int s, output int r);
    int s0, r0, t;
    bit moved;
    s = (lv(1, 0) < lv(0, 0)) ? 1 : 0;
    r = 0;
    for (int it = 0; it < p_iter; it++) begin
      s0 = s; r0 = r;
      if (it == 0) begin
        moved = 1'b0;
        t = (r + p_coarse > 15) ? 15 : r + p_coarse;
        while (r < 15 && lv(s, t) < lv(s, r)) begin
          r = t; moved = 1'b1;
          t = (r + p_coarse > 15) ? 15 : r + p_coarse;
        end
        t = (r - p_coarse < -15) ? -15 : r - p_coarse;
        while (!moved && r > -15 && lv(s, t) < lv(s, r)) begin
          r = t;
          t = (r - p_coarse < -15) ? -15 : r - p_coarse;
        end
      end
      if (r < 15 && lv(s, r + 1) < lv(s, r)) while (r < 15 && lv(s, r + 1) < lv(s, r)) r++;
      else while (r > -15 && lv(s, r - 1) < lv(s, r)) r--;
      if (s < 31 && lv(s + 1, r) < lv(s, r)) while (s < 31 && lv(s + 1, r) < lv(s, r)) s++;
      else while (s > 0 && lv(s - 1, r) < lv(s, r)) s--;
      if (s == s0 && r == r0) break;
    end
  endtask

  // the point the logic ended on, (s, r) of the side it picked
  task automatic final_point(output int side, output int s, output int r);
    side = q_chb ? 2 : 1;
    s = q_chb ? s_b : s_a;
    if (q_chb) r = (r_a != 0) ? int'(r_a) : -int'(r_b);
    else r = (r_b != 0) ? int'(r_b) : -int'(r_a);
  endtask

  function automatic string mv(input real v);
    return $sformatf("%0.3f mV", v * 1e3);
  endfunction

  function automatic string run_text(input int clocks);
    return $sformatf("%0d slots, %0.3f ms, iteration %0d, %s", q_slots, clocks / 1200.0, q_iter + 1, q_stop());
  endfunction

  // ---- the case kinds ----
  string summary;

  // judge: 0 a local optimum or within TOL_HOLD of the best, 1 within TOL_HOLD of the best, 2 the diagonal
  // optimum itself; where: 0 anywhere, 1 the optimum at s 0..3, 2 at s 28..31
  task automatic case_cal(input int heavy, input real mis, input int judge, input int where,
                          output int s, output int r, output int clocks);
    int side, ps, pr, other_s, other_r;
    real other, l0, l1, step, vod0;
    bit finished, prop, reach;
    // the channel select's step: one drive unit on A against codes 0; under the detector's repeatability the
    // heavy side is out of reach (the CA clipped), and so is the comparator check built on it
    ch.held(5'd0, 5'd0, 4'd0, 4'd0, l0);
    ch.held(5'd1, 5'd0, 4'd0, 4'd0, l1);
    ch.amplitude(5'd0, 5'd0, 4'd0, 4'd0, vod0);
    step = (l1 > l0) ? l1 - l0 : l0 - l1;
    reach = (step >= TOL_HOLD);
    landscape(heavy);
    if (judge == 2) begin
      // R9: the optimum one diagonal step from where single-code sweeps stop, which no single move leaves
      sweeps_stop(ps, pr);
      prop = ((best_s - ps == 1 && best_r - pr == 1) || (ps - best_s == 1 && pr - best_r == 1));
      if (prop)
        prop = (ps == 0 || lv(ps - 1, pr) > lv(ps, pr)) && (ps == 31 || lv(ps + 1, pr) > lv(ps, pr))
               && (pr == -15 || lv(ps, pr - 1) > lv(ps, pr)) && (pr == 15 || lv(ps, pr + 1) > lv(ps, pr));
      check(prop, $sformatf("landscape without a diagonal optimum: sweeps stop at (%0d, %0d) %s, optimum (%0d, %0d) %s",
                            ps, pr, mv(lv(ps, pr)), best_s, best_r, mv(lv(best_s, best_r))));
    end
    if (where == 1) check(best_s <= 3, $sformatf("the lattice's best (%0d, %0d) is not at s 0..3", best_s, best_r));
    if (where == 2) check(best_s >= 28, $sformatf("the lattice's best (%0d, %0d) is not at s 28..31", best_s, best_r));
    cmode = C_MODEL;
    calibrate("calibration", HOLD_CLK, clocks, finished);
    final_point(side, s, r);
    if (!reach && err === 1'b1) begin
      // out of reach, the comparator check's end: codes 0 with done and err
      check(done === 1'b1 && codes() === 18'd0, $sformatf("err with codes %s, done %b", show(codes()), done));
      summary = $sformatf("out of the channel select's reach: one drive unit moves the held level %s at codes 0 (|vod| %0.2f V, CA clipped), under %s; ended with err, codes %s, as the comparator check's end; lattice best (%0d, %0d) %s; %s",
                          mv(step), vod0, mv(TOL_HOLD), show(codes()), best_s, best_r, mv(lv(best_s, best_r)),
                          run_text(clocks));
      return;
    end
    check(err === 1'b0, "err high");
    if (mis > 0.0) check(side == heavy, $sformatf("s on electrode %s, the mismatch on %s", side == 1 ? "A" : "B",
                                                  heavy == 1 ? "A" : "B"));
    else if (side != heavy) begin
      // no capacitance mismatch: judge on the side the logic picked, whose best must be the other's
      other = lv(best_s, best_r);
      other_s = best_s; other_r = best_r;
      landscape(side);
      check(lv(best_s, best_r) - other <= TOL_HOLD,
            $sformatf("the picked side's best (%0d, %0d) %s, the other side's (%0d, %0d) %s", best_s, best_r,
                      mv(lv(best_s, best_r)), other_s, other_r, mv(other)));
    end
    if (judge == 2)
      check(s == best_s && r == best_r, $sformatf("ended at (%0d, %0d) %s, not at the diagonal optimum (%0d, %0d) %s",
                                                  s, r, mv(lv(s, r)), best_s, best_r, mv(lv(best_s, best_r))));
    else if (judge == 1)
      check(lv(s, r) - lv(best_s, best_r) <= TOL_HOLD,
            $sformatf("ended at (%0d, %0d) %s, not within %s of the lattice's best (%0d, %0d) %s",
                      s, r, mv(lv(s, r)), mv(TOL_HOLD), best_s, best_r, mv(lv(best_s, best_r))));
    else
      check(local_opt(s, r) || lv(s, r) - lv(best_s, best_r) <= TOL_HOLD,
            $sformatf("ended at (%0d, %0d) %s: neither a local optimum over its 8 neighbours nor within %s of the lattice's best (%0d, %0d) %s",
                      s, r, mv(lv(s, r)), mv(TOL_HOLD), best_s, best_r, mv(lv(best_s, best_r))));
    summary = $sformatf("codes s_a %0d s_b %0d r_a %0d r_b %0d, (s, r) (%0d, %0d) on %s, held %s; lattice best (%0d, %0d) %s; %s",
                        s_a, s_b, r_a, r_b, s, r, side == 1 ? "A" : "B", mv(lv(s, r)), best_s, best_r,
                        mv(lv(best_s, best_r)), run_text(clocks));
    if (judge == 2) summary = {summary, $sformatf("; single-code sweeps stop at (%0d, %0d) %s", ps, pr, mv(lv(ps, pr)))};
    if (best_r == 15 || best_r == -15)
      summary = {summary, "; the lattice's best at the ladder's end (the optimum is out of the ladder's reach)"};
    if (!reach)
      summary = {summary, $sformatf("; out of the channel select's reach (one drive unit %s at codes 0), calibrated",
                                    mv(step))};
  endtask

  // the early confirmation stop: done inside iteration arg (1 the first), after its diagonal or r sweep
  task automatic case_confirm(input int heavy, input real mis, input int iter_n);
    int s, r, clocks;
    case_cal(heavy, mis, 1, 0, s, r, clocks);
    check(q_by_conf && !q_by_cycle && q_last_end != "s sweep",
          $sformatf("stopped by %s after the %s, not confirmed inside an iteration", q_stop(), q_last_end));
    check(q_iter + 1 == iter_n, $sformatf("stopped in iteration %0d, not %0d", q_iter + 1, iter_n));
    summary = {summary, $sformatf("; stopped in iteration %0d, first iteration's diagonal steps taken %0d",
                                  q_iter + 1, q_diag_moves)};
  endtask

  task automatic case_tie(input int heavy, input real mis, input real rp_lo, input real rp_hi);
    int s1, r1, s2, r2, side, s, r, clocks, n_close;
    real lo, hi, mid, rp_tie;
    longint d;
    bit found, finished;
    // the lattice's best at either end of the bracket
    ch.configure(heavy, mis, rp_lo, rp_lo, ch.off, ch.droop);
    landscape(heavy);
    s1 = best_s; r1 = best_r;
    ch.configure(heavy, mis, rp_hi, rp_hi, ch.off, ch.droop);
    landscape(heavy);
    s2 = best_s; r2 = best_r;
    check((s1 - s2) * (s1 - s2) + (r1 - r2) * (r1 - r2) == 1,
          $sformatf("the bracket's optima (%0d, %0d) and (%0d, %0d) are not axis neighbours", s1, r1, s2, r2));
    // bisect Rp until both hold the same level at the comparator's resolution
    lo = rp_lo; hi = rp_hi; found = 1'b0; rp_tie = rp_lo;
    for (int i = 0; i < 80 && !found; i++) begin
      mid = 0.5 * (lo + hi);
      ch.configure(heavy, mis, mid, mid, ch.off, ch.droop);
      tie_diff(heavy, s1, r1, s2, r2, d);
      if (d == 0) begin found = 1'b1; rp_tie = mid; end
      else if (d < 0) lo = mid;
      else hi = mid;
    end
    check(found, $sformatf("no Rp in [%0.1f, %0.1f] ohm gives (%0d, %0d) and (%0d, %0d) the same level",
                           rp_lo, rp_hi, s1, r1, s2, r2));
    ch.configure(heavy, mis, rp_tie, rp_tie, ch.off, ch.droop);
    landscape(heavy);
    // the two tied codes are the lattice's two best: every other point higher
    n_close = 0;
    for (int ss = 0; ss < 32; ss++)
      for (int rr = -15; rr <= 15; rr++)
        if (!((ss == s1 && rr == r1) || (ss == s2 && rr == r2)) && lv(ss, rr) <= lv(s1, r1)) n_close++;
    check(n_close == 0, $sformatf("%0d lattice points as low as the tie", n_close));
    tie_p1 = encode(heavy == 2, s1, r1);
    tie_p2 = encode(heavy == 2, s2, r2);
    tie_seen = 0; tie_wrong = 0; tie_sel1 = 0; tie_first = ""; tie_pend = 1'b0;
    tie_on = 1'b1;
    cmode = C_MODEL;
    calibrate("calibration", HOLD_CLK, clocks, finished);
    tie_on = 1'b0;
    final_point(side, s, r);
    check(err === 1'b0, "err high");
    check((s == s1 && r == r1) || (s == s2 && r == r2),
          $sformatf("ended at (%0d, %0d), not on the tie (%0d, %0d) or (%0d, %0d)", s, r, s1, r1, s2, r2));
    check(tie_seen > 0, "the tied codes were never compared");
    check(tie_wrong == 0, $sformatf("%0d of %0d ties not decided by the written hold, first: %s", tie_wrong,
                                    tie_seen, tie_first));
    summary = $sformatf("Rp %0.4f ohm: (%0d, %0d) and (%0d, %0d) at %s; %0d ties compared (%0d with hold B written), offset %0.3f mV; ended at (%0d, %0d); %s",
                        rp_tie, s1, r1, s2, r2, mv(lv(s1, r1)), tie_seen, tie_sel1, ch.off * 1e3, s, r,
                        run_text(clocks));
  endtask

  task automatic tie_diff(input int heavy, input int s1, input int r1, input int s2, input int r2,
                          output longint d);
    real v1, v2;
    logic [17:0] c1, c2;
    c1 = encode(heavy == 2, s1, r1);
    c2 = encode(heavy == 2, s2, r2);
    ch.held(c1[17:13], c1[12:8], c1[7:4], c1[3:0], v1);
    ch.held(c2[17:13], c2[12:8], c2[7:4], c2[3:0], v2);
    d = ch.quantum(v1) - ch.quantum(v2);
  endtask

  task automatic case_stuck(input logic value);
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
                        q_slots, s_a, s_b, r_a, r_b);
  endtask

  // reset in the middle of slot at (0 the first), or 100 clocks after done (at < 0)
  task automatic case_reset(input int at);
    int clocks, ref_clocks, k;
    bit finished, ref_done;
    logic [17:0] ref_codes;
    logic ref_err;
    logic [23:0] outs;
    string where;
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
      // half a slot after slot at starts (q_slots counts the slots ended)
      while (q_slots < at && done !== 1'b1 && k < LIMIT) begin @(negedge clk); k++; end
      repeat (p_slot / 2) @(negedge clk);
      check(done !== 1'b1, $sformatf("done before slot %0d: the reset is not in mid-calibration", at));
      where = $sformatf("in slot %0d (%s, codes %s)", at, q_state.name(), show(codes()));
    end else begin
      wait_done(clocks, finished);
      repeat (100) @(negedge clk);
      where = "100 clocks after done";
    end
    // pulled low 200 ns after a rising edge, at no edge
    @(posedge clk);
    #200;
    rst_n = 1'b0;
    #1;
    outs = {s_a, s_b, r_a, r_b, pk_rst, pk_sel, cmp_clk, servo_hold, done, err};
    check(outs === 24'd0, $sformatf("outputs 1 ns after rst_n fell: {codes, pk_rst, pk_sel, cmp_clk, servo_hold, done, err} %b, not 0", outs));
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    wait_done(clocks, finished);
    mon_on = 1'b0;
    check_monitors("interrupted run");
    check(finished, $sformatf("done not reached in %0d clocks after the second release", LIMIT));
    if (finished) note_time(clocks, "reset case");
    check(codes() === ref_codes && err === ref_err,
          $sformatf("codes %0d %0d %0d %0d err %b after the reset, reference %s err %b",
                    s_a, s_b, r_a, r_b, err, show(ref_codes), ref_err));
    summary = $sformatf("reset %s, then codes %0d %0d %0d %0d in %0.3f ms as the reference's",
                        where, s_a, s_b, r_a, r_b, clocks / 1200.0);
  endtask

  // R32: rst_n released at several points of the clock, down to 10 ps before a rising edge; every run
  // must count the synchroniser's two edges before the first strobe and before servo_hold
  task automatic case_reset_sync();
    real leads[4] = '{T_CLK / 2.0, 1.0, 0.1, 0.01};
    int clocks, n_bad;
    bit finished;
    logic [17:0] ref_codes;
    string t;
    n_bad = 0;
    t = "";
    cmode = C_MODEL;
    for (int i = 0; i < 4; i++) begin
      calibrate($sformatf("release %0.3f ns before an edge", leads[i]), HOLD_CLK, clocks, finished, leads[i]);
      if (i == 0) ref_codes = codes();
      check(codes() === ref_codes, $sformatf("release %0.3f ns before an edge: codes %s, not %s", leads[i],
                                             show(codes()), show(ref_codes)));
      t = {t, i == 0 ? "" : ", ", $sformatf("%0.3f ns: %0d clocks", leads[i], clocks)};
    end
    summary = $sformatf("first strobe at edge %0d and servo_hold from edge 3 after release; codes %s; %s",
                        p_strobe + 2, show(ref_codes), t);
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

  // one run of a comparator that passes the check; kind 1: must stop on a cycle to an earlier
  // iteration's start, there; kind 2: must stop at the slot budget
  task automatic case_stop(input string name, input cmode_t mode, input int kind);
    int clocks, side, s, r;
    bit finished;
    cmode = mode;
    calibrate(name, HOLD_ADV, clocks, finished);
    cmode = C_MODEL;
    final_point(side, s, r);
    check(err === 1'b0, "err high");
    if (kind == 1) begin
      check(q_by_cycle && q_cycle_to >= 0 && q_cycle_to < q_iter,
            $sformatf("stopped by %s in iteration %0d, not on a cycle to an earlier iteration's start", q_stop(),
                      q_iter + 1));
      if (q_cycle_to >= 0)
        check(s == q_start_s[q_cycle_to] && r == q_start_r[q_cycle_to],
              $sformatf("ended at (%0d, %0d), not at iteration %0d's start (%0d, %0d)", s, r, q_cycle_to + 1,
                        q_start_s[q_cycle_to], q_start_r[q_cycle_to]));
    end else begin
      check(q_by_budget && q_slots == p_budget, $sformatf("stopped by %s after %0d slots, not at the budget of %0d",
                                                          q_stop(), q_slots, p_budget));
      check(clocks <= bound, $sformatf("%0d clocks, over the bound %0d", clocks, bound));
    end
    summary = $sformatf("ended at (%0d, %0d) on %s in iteration %0d; starts", s, r, side == 1 ? "A" : "B", q_iter + 1);
    for (int k = 0; k <= q_iter; k++) summary = {summary, $sformatf(" (%0d, %0d)", q_start_s[k], q_start_r[k])};
    summary = {summary, "; ", run_text(clocks)};
  endtask

  task automatic case_hold(input int n);
    int clocks, moved;
    bit finished;
    string first;
    cmode = C_MODEL;
    calibrate("calibration", HOLD_CLK, clocks, finished);
    hold_after_done(n, C_TOGGLE, moved, first);
    check(done === 1'b1, "done not high");
    check(moved == 0, $sformatf("outputs moved at %0d of %0d clocks after done, first: %s", moved, n, first));
    summary = $sformatf("codes %0d %0d %0d %0d, err %b held over %0d clocks after done with cmp toggling",
                        s_a, s_b, r_a, r_b, err, n);
  endtask

  task automatic case_time();
    check(runs > 0, "no run before this case");
    check(p_slot % DRIVE == 0 && p_extra % DRIVE == 0 && (p_strobe - p_rst - 1) % DRIVE == 0,
          $sformatf("SLOT %0d, COARSE_EXTRA %0d or the detection window %0d clocks not whole drive periods", p_slot,
                    p_extra, p_strobe - p_rst - 1));
    check(bound / 1200.0 <= SPEC_MS, $sformatf("analytic bound %0.3f ms, over %0.1f", bound / 1200.0, SPEC_MS));
    check(worst_clocks / 1200.0 <= SPEC_MS, $sformatf("worst %0.3f ms (%s), over %0.1f", worst_clocks / 1200.0,
                                                      worst_where, SPEC_MS));
    check(worst_clocks <= bound, $sformatf("worst %0d clocks (%s), over the analytic bound %0d", worst_clocks,
                                           worst_where, bound));
    summary = $sformatf("worst %0d clocks, %0.3f ms (%s) over %0d runs; analytic bound %0d clocks, %0.3f ms (sequence %0d slots, budget %0d, slot %0d clocks, %0d long slots %0d clocks longer); specification %0.1f ms",
                        worst_clocks, worst_clocks / 1200.0, worst_where, runs, bound, bound / 1200.0, seq_bound,
                        p_budget, p_slot, n_long, p_extra, SPEC_MS);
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
    real mis_pct, rp_a, rp_b, off, droop, mis;
    int fd, n, heavy, arg, ncases, s, r, clocks;
    read_parameters();
    if (!$value$plusargs("cases=%s", path)) $fatal(1, "tb_kscc_cal: no +cases=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tb_kscc_cal: can't read %s", path);
    ncases = 0;
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      n = $sscanf(line, "%s %s %s %f %f %f %s %s %s", name, kind, side_t, mis_pct, rp_a, rp_b, off_t, droop_t, arg_t);
      if (n != 9) $fatal(1, "tb_kscc_cal: %s: not a case line (%0d fields): %s", path, n, line);
      if (side_t == "A") heavy = 1;
      else if (side_t == "B") heavy = 2;
      else $fatal(1, "tb_kscc_cal: %s: side %s is not A or B", name, side_t);
      off = tt_or(off_t, ch.cmp_off, 1e-3);
      droop = tt_or(droop_t, ch.md_droop, 1.0);
      mis = mis_pct / 100.0;
      arg = -1;
      if (arg_t != "-" && arg_t != "done" && arg_t != "lo" && arg_t != "hi" && $sscanf(arg_t, "%d", arg) != 1)
        $fatal(1, "tb_kscc_cal: %s: arg %s", name, arg_t);
      ch.configure(heavy, mis, rp_a, rp_b, off, droop);
      case_checks = 0; case_failed = 0; case_why = ""; summary = "";
      // (Icarus does not take a string as a case expression)
      if (kind == "cal") case_cal(heavy, mis, 0, 0, s, r, clocks);
      else if (kind == "best") case_cal(heavy, mis, 1, 0, s, r, clocks);
      else if (kind == "coarse") begin
        if (arg_t != "lo" && arg_t != "hi") $fatal(1, "tb_kscc_cal: %s: coarse needs lo or hi", name);
        case_cal(heavy, mis, 1, arg_t == "lo" ? 1 : 2, s, r, clocks);
      end
      else if (kind == "diagonal") case_cal(heavy, mis, 2, 0, s, r, clocks);
      else if (kind == "confirm") begin
        if (arg <= 0) $fatal(1, "tb_kscc_cal: %s: confirm needs the iteration", name);
        case_confirm(heavy, mis, arg);
      end
      else if (kind == "tie") begin
        if (arg <= 0) $fatal(1, "tb_kscc_cal: %s: the tie needs the bracket's upper Rp as arg", name);
        case_tie(heavy, mis, rp_a, real'(arg));
      end
      else if (kind == "stuck0") case_stuck(1'b0);
      else if (kind == "stuck1") case_stuck(1'b1);
      else if (kind == "reset") begin
        if (arg < 0 && arg_t != "done") $fatal(1, "tb_kscc_cal: %s: reset needs a slot or done", name);
        case_reset(arg);
      end
      else if (kind == "reset_sync") case_reset_sync();
      else if (kind == "lfsr") case_adversary(name, C_LFSR, arg);
      else if (kind == "lfsr_pass") case_adversary(name, C_LFSR_PASS, arg);
      else if (kind == "never") case_adversary(name, C_NEVER, arg);
      else if (kind == "cycle") case_stop(name, C_BETTER_PASS, 1);
      else if (kind == "budget") case_stop(name, C_WALK, 2);
      else if (kind == "hold") case_hold(arg);
      else if (kind == "time") case_time();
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
