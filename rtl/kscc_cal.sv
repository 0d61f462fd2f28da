// kscc_cal: start-up calibration of one kumselfcapcal channel (1.2 V logic, 1.2 MHz clock).
//
// Picks the heavy electrode (channel select), checks the comparator, then sweeps the heavy side's drive
// code s (0..31) and the light side's series-resistor code r (0..15) with early-stopping sweeps, probes
// the two diagonal neighbours (s+1, r+1) and (s-1, r-1), and repeats until an iteration changes no code (at most
// MAX_ITER iterations). The codes then hold and done rises.
// The comparator check (design review R28) follows the channel select: a code that is certainly worse
// than the best so far (S_CHK drive units on the light side: 10 % more imbalance whatever the mismatch,
// and the channel select is wrong by at most one unit) is measured twice, once against each hold (the
// best point is measured again between the two, which swaps the holds' roles). A working comparator
// rejects it both times; a comparator stuck at 0 or at 1 accepts it in one of the two roles. On a
// failure the calibration ends at once with codes 0, done and err high. The check costs 3 slots (105 us).
// The first r sweep starts at the code expected from s, not at 0: s units of 1.25 % balance a mismatch
// m = s / 80, whose RC phase a series resistance of about m Rp matches (architecture, the technique),
// (s / 80) x 1380 ohm = 17 ohm a drive unit, near one 20 ohm step; the optimum found on transistors at the
// three corners was r = s .. s + 2. So r starts at min(s, 15), which saves about s slots of climbing from 0;
// the sweep still goes up or down from there to the first rise.
//
// One slot is SLOT clocks (42 = 35 us): new codes at clock 1 (registered outputs), settle to clock T_RST
// (22 clocks, 2.75 drive periods, 4.6 time constants of the CA's RFB CFB), pk_rst high for one clock at
// T_RST resets the hold capacitor selected by pk_sel (the written one), detection from the end of the
// reset to T_STROBE (16 clocks, exactly 2 drive periods), cmp_clk high for one clock at T_STROBE, and the comparator
// result (latched in its SR latch since the strobe) is read at T_READ, the slot's last clock.
// pk_sel = 0: hold A is written and hold B keeps the best so far; cmp = 1 means HA > HB. A measurement
// that beats the best swaps the roles (pk_sel toggles), so the best is never copied. A forced slot
// (the first of a sweep) takes its measurement as the new best whatever cmp says.
// cmp is read 1.67 us after the strobe that set it and is stable then, so it needs no synchroniser.
`timescale 1ns / 1ps
module kscc_cal #(
    parameter int SLOT     = 42,
    parameter int T_RST    = 23,
    parameter int T_STROBE = 40,
    parameter int MAX_ITER = 4,
    parameter int S_CHK    = 8     // drive units on the light side in the comparator check (10 %)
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
  localparam int T_READ = SLOT - 1;
  localparam logic [4:0] S_MAX = 5'd31;
  localparam logic [3:0] R_MAX = 4'd15;

  typedef enum logic [3:0] {
    ST_CH0,      // forced: codes (0, 0)
    ST_CH1,      // trial: s = 1 on electrode A; better -> A is heavy, else B is heavy
    ST_CHK1,     // check: S_CHK units on the light side, must not be better
    ST_REF,      // forced: the best point again (the holds swap roles)
    ST_CHK2,     // check: the same worse code against the other hold; then as ST_S_MEAS
    ST_S_MEAS,   // forced: the current point, first slot of the s sweep
    ST_S_UP,     // trial: s + 1
    ST_S_DN,     // trial: s - 1
    ST_R_MEAS,   // forced: the current point, first slot of the r sweep
    ST_R_UP,     // trial: r + 1
    ST_R_DN,     // trial: r - 1
    ST_DIAG_UP,  // trial: (s + 1, r + 1)
    ST_DIAG_DN,  // trial: (s - 1, r - 1)
    ST_DONE
  } state_t;

  state_t     state, state_nx;
  logic [5:0] cnt;
  logic       ch_b, ch_b_nx;           // 1: electrode B is heavy (s on B, r on A)
  logic [4:0] best_s, try_s, try_s_nx; // accepted and applied drive codes of the heavy side
  logic [3:0] best_r, try_r, try_r_nx; // accepted and applied resistor codes of the light side
  logic [4:0] iter_s;                  // codes at the start of the iteration
  logic [3:0] iter_r;
  logic [2:0] iter;
  logic       moved;                   // the running sweep has accepted a step
  logic       fail, fail_nx;              // the comparator check failed
  logic       slot_end, forced, check, better, accept;

  assign slot_end = (cnt == 6'(T_READ));
  assign forced   = (state == ST_CH0) || (state == ST_REF) || (state == ST_S_MEAS) || (state == ST_R_MEAS);
  assign check    = (state == ST_CHK1) || (state == ST_CHK2);
  assign better   = pk_sel ? cmp : ~cmp;  // the written hold is lower than the best
  assign accept   = forced || (better && !check);  // a check slot's code is never kept

  // ---- next state and next trial codes, decided at the end of a slot ----
  always_comb begin
    logic [4:0] s;
    logic [3:0] r;
    logic       end_iter;
    state_nx = state;
    ch_b_nx  = ch_b;
    s        = accept ? try_s : best_s;  // the best point after this slot
    r        = accept ? try_r : best_r;
    try_s_nx = s;
    try_r_nx = r;
    end_iter = 1'b0;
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
      ST_S_MEAS, ST_CHK2: begin
        if (s != S_MAX) begin
          state_nx = ST_S_UP;
          try_s_nx = s + 5'd1;
        end else if (s != 5'd0) begin
          state_nx = ST_S_DN;
          try_s_nx = s - 5'd1;
        end else state_nx = ST_R_MEAS;
      end
      ST_S_UP: begin
        if (better && s != S_MAX) begin
          try_s_nx = s + 5'd1;
        end else if (!better && !moved && s != 5'd0) begin
          state_nx = ST_S_DN;
          try_s_nx = s - 5'd1;
        end else state_nx = ST_R_MEAS;
      end
      ST_S_DN: begin
        if (better && s != 5'd0) try_s_nx = s - 5'd1;
        else state_nx = ST_R_MEAS;
      end
      ST_R_MEAS: begin
        if (r != R_MAX) begin
          state_nx = ST_R_UP;
          try_r_nx = r + 4'd1;
        end else if (r != 4'd0) begin
          state_nx = ST_R_DN;
          try_r_nx = r - 4'd1;
        end else state_nx = ST_DIAG_UP;
      end
      ST_R_UP: begin
        if (better && r != R_MAX) begin
          try_r_nx = r + 4'd1;
        end else if (!better && !moved && r != 4'd0) begin
          state_nx = ST_R_DN;
          try_r_nx = r - 4'd1;
        end else state_nx = ST_DIAG_UP;
      end
      ST_R_DN: begin
        if (better && r != 4'd0) try_r_nx = r - 4'd1;
        else state_nx = ST_DIAG_UP;
      end
      ST_DIAG_UP: begin
        if (better) end_iter = 1'b1;
        else if (s != 5'd0 && r != 4'd0) begin
          state_nx = ST_DIAG_DN;
          try_s_nx = s - 5'd1;
          try_r_nx = r - 4'd1;
        end else end_iter = 1'b1;
      end
      ST_DIAG_DN: end_iter = 1'b1;
      ST_DONE: ;
      default: state_nx = ST_DONE;
    endcase
    // a diagonal probe that can't step up goes straight to the step down, or ends the iteration
    if (state_nx == ST_DIAG_UP && state != ST_DIAG_UP) begin
      if (s != S_MAX && r != R_MAX) begin
        try_s_nx = s + 5'd1;
        try_r_nx = r + 4'd1;
      end else if (s != 5'd0 && r != 4'd0) begin
        state_nx = ST_DIAG_DN;
        try_s_nx = s - 5'd1;
        try_r_nx = r - 4'd1;
      end else end_iter = 1'b1;
    end
    // the first r sweep of the calibration starts at the code expected from s
    if (state_nx == ST_R_MEAS && state != ST_R_MEAS && iter == 3'd0)
      try_r_nx = (try_s_nx > 5'd15) ? R_MAX : 4'(try_s_nx);
    if (end_iter) begin
      try_s_nx = s;
      try_r_nx = r;
      if ((s != iter_s || r != iter_r) && iter != 3'(MAX_ITER - 1)) state_nx = ST_S_MEAS;
      else state_nx = ST_DONE;
    end
    // a comparator that takes the check's worse code as better fails: stop at once with codes 0
    fail_nx = check && better;
    if (fail_nx) begin
      state_nx = ST_DONE;
      try_s_nx = 5'd0;
      try_r_nx = 4'd0;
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
      state  <= ST_CH0;
      cnt    <= '0;
      ch_b   <= 1'b0;
      best_s <= '0;
      best_r <= '0;
      try_s  <= '0;
      try_r  <= '0;
      iter_s <= '0;
      iter_r <= '0;
      iter   <= '0;
      moved  <= 1'b0;
      pk_sel <= 1'b0;
      fail   <= 1'b0;
    end else if (state != ST_DONE) begin
      cnt <= slot_end ? '0 : cnt + 6'd1;
      if (slot_end) begin
        state <= state_nx;
        ch_b  <= ch_b_nx;
        fail  <= fail_nx;
        try_s <= try_s_nx;
        try_r <= try_r_nx;
        if (accept) begin
          best_s <= try_s;
          best_r <= try_r;
          pk_sel <= ~pk_sel;
        end
        moved <= (state_nx == state) && accept && !forced;
        if (state_nx == ST_S_MEAS) begin  // a new iteration starts
          iter   <= iter + 3'd1;
          iter_s <= try_s_nx;
          iter_r <= try_r_nx;
        end
        if (state == ST_CH1) begin
          iter_s <= better ? 5'd1 : 5'd0;
          iter_r <= '0;
        end
      end
    end
  end

  // ---- outputs, registered: codes change only at slot boundaries; in a check slot the light side
  // gets S_CHK drive units and both resistor codes are 0 ----
  always_ff @(posedge clk or negedge rst_q_n) begin
    if (!rst_q_n) begin
      s_a     <= '0;
      s_b     <= '0;
      r_a     <= '0;
      r_b     <= '0;
      pk_rst  <= 1'b0;
      cmp_clk <= 1'b0;
      servo_hold <= 1'b0;
      done    <= 1'b0;
      err     <= 1'b0;
    end else begin
      s_a     <= check ? (ch_b ? 5'(S_CHK) : 5'd0) : (ch_b ? 5'd0 : try_s);
      s_b     <= check ? (ch_b ? 5'd0 : 5'(S_CHK)) : (ch_b ? try_s : 5'd0);
      r_a     <= (ch_b && !check) ? try_r : 4'd0;
      r_b     <= (!ch_b && !check) ? try_r : 4'd0;
      pk_rst  <= (state != ST_DONE) && (cnt == 6'(T_RST - 1));
      cmp_clk <= (state != ST_DONE) && (cnt == 6'(T_STROBE - 1));
      servo_hold <= (state != ST_DONE);
      done    <= (state == ST_DONE);
      err     <= fail;
    end
  end
endmodule
