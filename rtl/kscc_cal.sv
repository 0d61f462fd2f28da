// kscc_cal: start-up calibration of one kumselfcapcal channel (1.2 V logic, 1.2 MHz clock).
//
// The logic balances the channel's two electrodes on the magnitude of VOP - VON over the point (s, r): s the
// drive code of the heavy side (0..31), r the signed series-resistor code (-15..15: r >= 0 puts |r| on the
// light side, r < 0 on the heavy side). It picks the heavy electrode (s = 1 on A against codes 0) and checks
// the comparator: a code certainly worse than the best (S_CHK drive units on the light side) is measured
// against each hold in turn and must lose both times, or the calibration ends at once with codes 0, done
// and err. Then a coarse line and iterations of three phases:
//   coarse line  (s + COARSE, min(s + COARSE, 15)), s at most 31, to the first rise (a capacitance
//                mismatch has its optimum near r = s)
//   diagonal     (s + 1, r + 1) while the magnitude falls, else (s - 1, r - 1) while it falls; no new
//                measurement (it follows the coarse line or an s sweep); in the first iteration at most
//                COARSE - 1 steps from the line's end
//   r sweep      the point again (the held best droops), then r + 1 while it falls, else r - 1; in the
//                first iteration coarse trials r + COARSE to the first rise (r - COARSE if the first one
//                rises), clipped at +-15, before the single steps
//   s sweep      as the r sweep in s, single steps only; it ends the iteration
// Stops (the codes then hold and done rises):
//   cycle         an iteration that ends on the codes that it or an earlier iteration started from
//   confirmation  a phase that ends on the point sets its flag (a sweep that moved ends on a minimum along
//                 its axis, so it too; a first diagonal stopped at COARSE - 1 steps does not), a move of the
//                 point clears the other flags; with all three flags set the calibration ends at once
//   bounds        MAX_ITER iterations; MAX_SLOTS slots, so that any comparator sees done within 8 ms
//
// Slot timing (SLOT clocks, a multiple of the 8-clock drive period, so that every code change lands at the
// same drive phase): new codes at clock 1 (registered outputs), settling to T_RST, pk_rst high at T_RST
// resets the hold that pk_sel selects (the written one), detection to T_STROBE (2 drive periods), cmp_clk
// high at T_STROBE, result read at T_READ = SLOT - 1. A coarse trial's slot and the slot after it (back by up
// to COARSE + 1 codes) are COARSE_EXTRA clocks longer, all of them settling (a large step leaves a longer
// tail): pk_rst, cmp_clk and the read that much later.
// pk_sel = 0: hold A is written and hold B keeps the best; cmp = 1 means HA > HB. An accepted measurement
// swaps the roles (pk_sel toggles), so the best is never copied; a forced slot (a sweep's first) is
// accepted whatever cmp says.
// cmp is read after the strobe that set it and is stable then, so it needs no synchroniser.
`timescale 1ns / 1ps
module kscc_cal #(
    parameter int SLOT         = 48,  // 40 us
    parameter int T_RST        = 29,
    parameter int T_STROBE     = 46,
    parameter int COARSE       = 4,   // step of the coarse line and of the first r sweep's coarse trials
    parameter int COARSE_EXTRA = 8,   // settling clocks added to a coarse trial's slot and the next
    parameter int MAX_ITER     = 4,
    parameter int MAX_SLOTS    = (9216 - ((30 + COARSE) / COARSE + (28 + COARSE) / COARSE + 3) * COARSE_EXTRA)
                                 / SLOT,  // 7.68 ms less the long slots' extra clocks
    parameter int S_CHK        = 8    // drive units on the light side in the comparator check (10 %)
) (
    input  logic       clk,
    input  logic       rst_n,    // asynchronous; released inside on the clock (two flip-flops)
    input  logic       cmp,      // comparator, 1 when HA > HB
    output logic [4:0] s_a,      // drive code of electrode A (extra units over 80)
    output logic [4:0] s_b,
    output logic [3:0] r_a,      // series-resistor code of electrode A (20 ohm steps)
    output logic [3:0] r_b,
    output logic       pk_rst,   // reset the written hold capacitor
    output logic       pk_sel,   // which hold is written (0: A)
    output logic       cmp_clk,  // comparator strobe
    output logic       servo_hold, // hold the charge amplifier's DC servo (from reset release to done)
    output logic       done,
    output logic       err       // the comparator check failed: codes 0 (with done)
);
  localparam int N_LINE = (30 + COARSE) / COARSE;      // coarse line trials at most: ceil(31 / COARSE)
  localparam int N_RC   = (28 + COARSE) / COARSE + 1;  // coarse r trials at most: 1 + ceil(29 / COARSE)
  localparam int N_LONG = N_LINE + N_RC + 2;           // and one slot after each coarse search
  localparam int CW = $clog2(SLOT + COARSE_EXTRA);
  localparam int IW = (MAX_ITER > 1) ? $clog2(MAX_ITER) : 1;
  localparam int NW = (MAX_SLOTS > 1) ? $clog2(MAX_SLOTS) : 1;
  localparam int WW = (COARSE > 2) ? $clog2(COARSE) : 1;
  localparam int T_READ = SLOT - 1;
  localparam logic [4:0]        S_MAX = 5'd31;
  localparam logic signed [4:0] R_MAX = 5'sd15;
  localparam logic signed [4:0] R_MIN = -5'sd15;
  localparam logic [WW-1:0]     W_MAX = WW'(COARSE - 1);  // the first diagonal's reach

  if (SLOT % 8 != 0 || COARSE_EXTRA % 8 != 0 || COARSE_EXTRA < 0 || T_RST < 2 || T_STROBE <= T_RST
      || T_STROBE >= T_READ) begin : g_timing
    $error("kscc_cal: SLOT and COARSE_EXTRA must be multiples of 8 with 2 <= T_RST < T_STROBE < SLOT - 1");
  end
  if (COARSE < 2 || COARSE > 15) begin : g_coarse
    $error("kscc_cal: COARSE must be 2..15");
  end
  // release to done at most MAX_SLOTS slots, N_LONG of them longer, and 3 clocks: 8 ms at 1.2 MHz
  if (MAX_SLOTS * SLOT + N_LONG * COARSE_EXTRA + 3 > 9600) begin : g_budget
    $error("kscc_cal: MAX_SLOTS slots take longer than 8 ms");
  end

  typedef enum logic [4:0] {
    ST_CH0,      // forced: codes (0, 0)
    ST_CH1,      // trial: s = 1 on electrode A; better -> A is heavy, else B is heavy
    ST_CHK1,     // check: S_CHK units on the light side, must not be better
    ST_REF,      // forced: the best point again (the holds swap roles)
    ST_CHK2,     // check: the same worse code against the other hold
    ST_LINE,     // trial: (s + COARSE, min(s + COARSE, 15)), s at most 31; SLOT + COARSE_EXTRA clocks
    ST_D_UP,     // trial: (s + 1, r + 1)
    ST_D_DN,     // trial: (s - 1, r - 1)
    ST_R_MEAS,   // forced: the current point, first slot of the r sweep
    ST_R_CUP,    // trial: r + COARSE (at most 15), first iteration; SLOT + COARSE_EXTRA clocks
    ST_R_CDN,    // trial: r - COARSE (at least -15), first iteration; SLOT + COARSE_EXTRA clocks
    ST_R_UP,     // trial: r + 1
    ST_R_DN,     // trial: r - 1
    ST_S_MEAS,   // forced: the current point, first slot of the s sweep
    ST_S_UP,     // trial: s + 1
    ST_S_DN,     // trial: s - 1
    ST_DONE
  } state_t;

  state_t                         state, state_nx;
  logic [CW-1:0]                  cnt;
  logic [NW-1:0]                  slot_n;              // slots since release
  logic                           ch_b, ch_b_nx;       // 1: electrode B is heavy
  logic [4:0]                     best_s, try_s, try_s_nx;
  logic signed [4:0]              best_r, try_r, try_r_nx;
  logic [MAX_ITER-1:0][4:0]       start_s;             // codes at the start of each iteration
  logic [MAX_ITER-1:0][4:0]       start_r;
  logic [IW-1:0]                  iter;
  logic                           moved;               // the running sweep has accepted a step
  logic [WW-1:0]                  steps;               // the running trial's steps from its sweep's start
  logic                           conf_s, conf_r, conf_d, conf_s_nx, conf_r_nx, conf_d_nx;
  logic                           fail, fail_nx;       // the comparator check failed
  logic                           new_iter;            // the slot ends an iteration and starts the next
  logic                           slot_end, forced, check, better, accept, coarse;
  logic                           post;                // the last slot was a coarse trial
  logic [CW-1:0]                  ofs;                 // the slot's extra settling clocks
  logic [4:0]                     s, s_line;           // the best point after this slot, the coarse line's
  logic signed [4:0]              r, r_line;           // next trial from it
  logic signed [4:0]              r_cup, r_cdn;        // and the coarse r trials
  logic [5:0]                     s_sum;
  logic signed [5:0]              r_sum, r_dif;
  logic                           reach;               // the first diagonal's last step

  assign coarse   = (state == ST_LINE) || (state == ST_R_CUP) || (state == ST_R_CDN);
  assign ofs      = (coarse || post) ? CW'(COARSE_EXTRA) : '0;
  assign slot_end = (cnt == CW'(T_READ) + ofs);
  assign forced   = (state == ST_CH0) || (state == ST_REF) || (state == ST_R_MEAS) || (state == ST_S_MEAS);
  assign check    = (state == ST_CHK1) || (state == ST_CHK2);
  assign better   = pk_sel ? cmp : ~cmp;  // the written hold is lower than the best
  assign accept   = forced || (better && !check);  // a check slot's code is never kept
  assign s        = accept ? try_s : best_s;
  assign r        = accept ? try_r : best_r;
  assign s_sum    = {1'b0, s} + 6'(COARSE);
  assign s_line   = (s_sum > 6'(S_MAX)) ? S_MAX : s_sum[4:0];
  assign r_line   = (s_sum > 6'd15) ? R_MAX : $signed(s_sum[4:0]);
  assign r_sum    = $signed({r[4], r}) + $signed(6'(COARSE));
  assign r_dif    = $signed({r[4], r}) - $signed(6'(COARSE));
  assign r_cup    = (r_sum > 6'sd15) ? R_MAX : r_sum[4:0];
  assign r_cdn    = (r_dif < -6'sd15) ? R_MIN : r_dif[4:0];
  assign reach    = (iter == '0) && (steps == W_MAX);

  // ---- next state and next trial codes, decided at the end of a slot ----
  always_comb begin
    logic d_go, r_go, d_end, r_end, s_end, cut, move, cycle, stop;
    state_nx = state;
    ch_b_nx  = ch_b;
    try_s_nx = s;
    try_r_nx = r;
    d_go     = 1'b0;
    r_go     = 1'b0;
    d_end    = 1'b0;
    r_end    = 1'b0;
    s_end    = 1'b0;
    cut      = 1'b0;
    case (state)
      ST_CH0: begin
        state_nx = ST_CH1;
        try_s_nx = 5'd1;
      end
      ST_CH1: begin
        ch_b_nx  = ~better;
        state_nx = ST_CHK1;
      end
      ST_CHK1: state_nx = ST_REF;
      ST_REF: state_nx = ST_CHK2;
      ST_CHK2: begin
        state_nx = ST_LINE;
        try_s_nx = s_line;
        try_r_nx = r_line;
      end
      ST_LINE: begin
        if (better && s != S_MAX) begin
          try_s_nx = s_line;
          try_r_nx = r_line;
        end else d_go = 1'b1;
      end
      ST_D_UP: begin
        if (better && reach) begin
          d_end = 1'b1;
          cut   = 1'b1;
        end else if (better && s != S_MAX && r != R_MAX) begin
          try_s_nx = s + 5'd1;
          try_r_nx = r + 5'sd1;
        end else if (!better && !moved && s != 5'd0 && r != R_MIN) begin
          state_nx = ST_D_DN;
          try_s_nx = s - 5'd1;
          try_r_nx = r - 5'sd1;
        end else d_end = 1'b1;
      end
      ST_D_DN: begin
        if (better && reach) begin
          d_end = 1'b1;
          cut   = 1'b1;
        end else if (better && s != 5'd0 && r != R_MIN) begin
          try_s_nx = s - 5'd1;
          try_r_nx = r - 5'sd1;
        end else d_end = 1'b1;
      end
      ST_R_MEAS: begin
        if (iter == '0 && r != R_MAX) begin
          state_nx = ST_R_CUP;
          try_r_nx = r_cup;
        end else if (iter == '0) begin
          state_nx = ST_R_CDN;
          try_r_nx = r_cdn;
        end else r_go = 1'b1;
      end
      ST_R_CUP: begin
        if (better && r != R_MAX) try_r_nx = r_cup;
        else if (!better && !moved && r != R_MIN) begin
          state_nx = ST_R_CDN;
          try_r_nx = r_cdn;
        end else r_go = 1'b1;
      end
      ST_R_CDN: begin
        if (better && r != R_MIN) try_r_nx = r_cdn;
        else r_go = 1'b1;
      end
      ST_R_UP: begin
        if (better && r != R_MAX) try_r_nx = r + 5'sd1;
        else if (!better && !moved && r != R_MIN) begin
          state_nx = ST_R_DN;
          try_r_nx = r - 5'sd1;
        end else r_end = 1'b1;
      end
      ST_R_DN: begin
        if (better && r != R_MIN) try_r_nx = r - 5'sd1;
        else r_end = 1'b1;
      end
      ST_S_MEAS: begin
        if (s != S_MAX) begin
          state_nx = ST_S_UP;
          try_s_nx = s + 5'd1;
        end else begin
          state_nx = ST_S_DN;
          try_s_nx = s - 5'd1;
        end
      end
      ST_S_UP: begin
        if (better && s != S_MAX) try_s_nx = s + 5'd1;
        else if (!better && !moved && s != 5'd0) begin
          state_nx = ST_S_DN;
          try_s_nx = s - 5'd1;
        end else s_end = 1'b1;
      end
      ST_S_DN: begin
        if (better && s != 5'd0) try_s_nx = s - 5'd1;
        else s_end = 1'b1;
      end
      ST_DONE: ;
      default: state_nx = ST_DONE;
    endcase

    // r single steps: up unless at 15
    if (r_go) begin
      if (r != R_MAX) begin
        state_nx = ST_R_UP;
        try_r_nx = r + 5'sd1;
      end else begin
        state_nx = ST_R_DN;
        try_r_nx = r - 5'sd1;
      end
    end
    // r sweep ends: the s sweep
    if (r_end) begin
      state_nx = ST_S_MEAS;
      try_s_nx = s;
      try_r_nx = r;
    end

    // s sweep ends the iteration: stop on a cycle or after the last iteration, else the next one
    move  = accept && (try_s != best_s || try_r != best_r);
    cycle = 1'b0;
    for (int i = 0; i < MAX_ITER; i++)
      if (i <= int'(iter) && start_s[i] == s && $signed(start_r[i]) == r) cycle = 1'b1;
    stop = 1'b0;
    if (s_end) begin
      if (cycle || iter == IW'(MAX_ITER - 1)) stop = 1'b1;
      else d_go = 1'b1;
    end
    new_iter = s_end && !stop;

    // diagonal steps from the point: up unless at an end, else down; none in range: the phase is over
    if (d_go) begin
      if (s != S_MAX && r != R_MAX) begin
        state_nx = ST_D_UP;
        try_s_nx = s + 5'd1;
        try_r_nx = r + 5'sd1;
      end else if (s != 5'd0 && r != R_MIN) begin
        state_nx = ST_D_DN;
        try_s_nx = s - 5'd1;
        try_r_nx = r - 5'sd1;
      end else d_end = 1'b1;
    end
    // diagonal ends: the r sweep
    if (d_end) begin
      state_nx = ST_R_MEAS;
      try_s_nx = s;
      try_r_nx = r;
    end

    // confirmation flags of the point
    conf_s_nx = (conf_s && !move) || s_end;
    conf_r_nx = (conf_r && !move) || r_end;
    conf_d_nx = (conf_d && !move) || (d_end && !cut);
    if ((conf_s_nx && conf_r_nx && conf_d_nx) || (slot_n == NW'(MAX_SLOTS - 1))) stop = 1'b1;
    if (stop && state != ST_DONE) begin
      state_nx = ST_DONE;
      try_s_nx = s;
      try_r_nx = r;
    end

    // a comparator that takes the check's worse code as better fails: stop at once with codes 0
    fail_nx = check && better;
    if (fail_nx) begin
      state_nx = ST_DONE;
      try_s_nx = 5'd0;
      try_r_nx = 5'sd0;
    end
  end

  // ---- reset: asserted at once, released two clocks after rst_n rises, so that a power-on reset that
  // knows nothing of the clock releases every register on one clock edge (no recovery race) ----
  logic [1:0] rst_sync;
  logic       rst_q_n;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else rst_sync <= {rst_sync[0], 1'b1};
  end
  assign rst_q_n = rst_sync[1];

  // ---- registers ----
  always_ff @(posedge clk or negedge rst_q_n) begin
    if (!rst_q_n) begin
      state   <= ST_CH0;
      cnt     <= '0;
      slot_n  <= '0;
      ch_b    <= 1'b0;
      best_s  <= '0;
      best_r  <= '0;
      try_s   <= '0;
      try_r   <= '0;
      start_s <= '0;
      start_r <= '0;
      iter    <= '0;
      moved   <= 1'b0;
      post    <= 1'b0;
      steps   <= WW'(1);
      conf_s  <= 1'b0;
      conf_r  <= 1'b0;
      conf_d  <= 1'b0;
      pk_sel  <= 1'b0;
      fail    <= 1'b0;
    end else if (state != ST_DONE) begin
      cnt <= slot_end ? '0 : cnt + 1'b1;
      if (slot_end) begin
        state  <= state_nx;
        slot_n <= slot_n + 1'b1;
        ch_b   <= ch_b_nx;
        fail   <= fail_nx;
        try_s  <= try_s_nx;
        try_r  <= try_r_nx;
        conf_s <= conf_s_nx;
        conf_r <= conf_r_nx;
        conf_d <= conf_d_nx;
        if (accept) begin
          best_s <= try_s;
          best_r <= try_r;
          pk_sel <= ~pk_sel;
        end
        moved <= (state_nx == state) && accept && !forced;
        post  <= coarse;
        steps <= (state_nx != state) ? WW'(1) : (steps == W_MAX) ? W_MAX : steps + 1'b1;
        if (state == ST_CH1) begin
          start_s[0] <= better ? 5'd1 : 5'd0;
          start_r[0] <= '0;
        end
        if (new_iter) begin
          iter                 <= iter + 1'b1;
          start_s[iter + 1'b1] <= s;
          start_r[iter + 1'b1] <= r;
        end
      end
    end
  end

  // ---- outputs, registered: codes change only at slot boundaries; in a check slot the light side
  // gets S_CHK drive units and both resistor codes are 0 ----
  logic       r_neg;
  logic [3:0] r_mag;
  assign r_neg = try_r[4];
  assign r_mag = r_neg ? 4'(-try_r) : try_r[3:0];

  always_ff @(posedge clk or negedge rst_q_n) begin
    if (!rst_q_n) begin
      s_a        <= '0;
      s_b        <= '0;
      r_a        <= '0;
      r_b        <= '0;
      pk_rst     <= 1'b0;
      cmp_clk    <= 1'b0;
      servo_hold <= 1'b0;
      done       <= 1'b0;
      err        <= 1'b0;
    end else begin
      s_a        <= check ? (ch_b ? 5'(S_CHK) : 5'd0) : (ch_b ? 5'd0 : try_s);
      s_b        <= check ? (ch_b ? 5'd0 : 5'(S_CHK)) : (ch_b ? try_s : 5'd0);
      r_a        <= (!check && (ch_b != r_neg)) ? r_mag : 4'd0;  // r < 0 on the heavy side
      r_b        <= (!check && (ch_b == r_neg)) ? r_mag : 4'd0;
      pk_rst     <= (state != ST_DONE) && (cnt == CW'(T_RST - 1) + ofs);
      cmp_clk    <= (state != ST_DONE) && (cnt == CW'(T_STROBE - 1) + ofs);
      servo_hold <= (state != ST_DONE);
      done       <= (state == ST_DONE);
      err        <= fail;
    end
  end
endmodule
