// kscc_chan_bhv: behavioural model of the kumselfcapcal channel as the calibration logic sees it (bench
// code, not product): the codes in, the comparator bit out. The Verilog-A model's equations (model/*.va)
// at their 150 kHz steady state, one phasor a node, with the parameters of tests/cases/logic/model_tt.svh
// (generated from the model's extraction at tt by tests/logic/make_params.py).
//
// Signal path, drive VDRV = 1.2 V peak at w = 2 pi 150 kHz (the calibration bench's), phasors:
//   driver    n_a = 80 + sum_k drv_wa<k> s_a[k],  n_b alike (extra units of each output)
//             e = VDRV - (X_A + X_B) / 2,   i = drv_g0 / (1 + j w / (2 pi drv_fp)) e
//             into X_A: i n_a / (n_a + n_b) - drv_go n_a / 80 (X_A - X_B) / 2,   X_B alike
//   ladder    R(code) = pir_r0 + sum_k pir_rs<k> code[k],  C(code) = pir_c0 + sum_k pir_cs<k> code[k],
//             R from X to PAD, C / 2 at each end; wire loads 60 fF on X, 100 fF on PAD (as
//             benches/model/channel.sp wires the model)
//   panel     PAD -- Rp -- E, Cp from E to ground, on the heavy side also the mismatch capacitor
//             mis_frac Cp behind its 5 ohm switch (kscc_panel); the touch switch is open; Rp of
//             electrode A is rp_a, of B rp_b
//   CA        u = A (X_A - X_B),  A = ca_a0 / (1 + j w ca_a0 / (2 pi ca_fu));  vod = N(|u|) u
//             RFB || CFB from VON = -vod / 2 into X_A and from VOP = +vod / 2 into X_B;
//             the DC servo draws vod (2 pi ca_fservo / j w) / ca_rfb from X_A and puts it into X_B
//             N(U): the describing function of ca_vsat tanh(u / ca_vsat), the fundamental of its output
//             over U for u = U sin(wt) (8-point midpoint rule over a quarter period), found by fixed-point
//             iteration from N = 1
//   Each side seen from X is an admittance Y(code, panel), so X_A and X_B follow from a 2 x 2 complex
//   linear system, and vod from them.
// Detector (kscc_magdet): its input is the peak of VOP - VON. The loop holds VOP - VON close to a sine
//   below the CA's swing, and the CA's tanh bounds its peak by ca_vsat:
//     pin = |vod| / (1 + (|vod| / ca_vsat)^8)^(1/8)             a smooth min(|vod|, ca_vsat)
//     pk  = sqrt(pin^2 + apk^2) - apk,  apk = 100 uV            (kscc_magdet's |.|, smooth at 0)
//     h   = piecewise linear through (md_p<k>, md_h<k>), straight on past md_p8   (floor and slope kept)
//   Against benches/model/fixed.sp (the Verilog-A model, transient from zero, the last two drive periods)
//   with the same parameters, at 22 fixed code points with the mismatch on electrode A
//   (tests/logic/va_check.py): |vod| within 0.3 % of the Verilog-A model's 150 kHz amplitude and pin
//   within 0.6 % of its peak at the 20 points with |vod| up to 2.5 V (codes 0, the calibrated point and its
//   8 neighbours, far codes); at the comparator check's code (0, 8, 0, 0), 2.97 V, +0.7 % and -2.3 %; at
//   (31, 0, 0, 0), 3.63 V, deep in the limit, +3.8 % and -2.8 %. In both models (9, 9) is lower than its
//   8 neighbours at 12 % on A, and it is this model's lattice optimum; the Verilog-A model calibrating
//   with the logic in d_cosim in the run that made model_tt.svh (`make calib`, 12 % on A) ended at codes
//   9 0 0 9 in 1.1208 ms, and the same logic against this model (case heavy_a) at 9 0 0 9 in 1.121 ms.
// Holds: PK_RST resets the hold that PK_SEL selects (0: HA) and opens the window; CMP_CLK closes it, and
//   the written hold then holds h of the codes in place (the codes must not move in the window: the bench
//   checks it). A hold that is not in its window drifts at md_droop (V/s), as kscc_magdet's droop term.
// Comparator (kscc_comp): at CMP_CLK's rise, cmp = (HA - HB > off), both holds read at lsb (1 uV, so that
//   two codes of equal held level compare as an exact tie; 1 uV is 1/140 of the offset at tt), out 5 ns
//   later (kscc_comp's regeneration and latch, 2 ns each), held until the next strobe; 0 from power-up.
// The panel (heavy side, mismatch, Rp of each electrode, Cp), the comparator's offset and the droop are
// variables that the bench sets for each case through configure(); their defaults are the calibration
// bench's panel (12 % on electrode A, Rp 1380 ohm on both, Cp 280 pF) and the tt parameters.
`timescale 1ns / 1ps
module kscc_chan_bhv (
    input  logic [4:0] s_a,
    input  logic [4:0] s_b,
    input  logic [3:0] r_a,
    input  logic [3:0] r_b,
    input  logic       pk_rst,
    input  logic       pk_sel,
    input  logic       cmp_clk,
    output logic       cmp
);
`include "model_tt.svh"

  localparam real PI    = 3.14159265358979323846;
  localparam real W     = 2.0 * PI * 150.0e3;  // drive, rad/s
  localparam real VDRV  = 1.2;                 // drive amplitude, V peak
  localparam real C_WX  = 60e-15;              // wire load on XA, XB
  localparam real C_WP  = 100e-15;             // wire load on each pad
  localparam real R_SW  = 5.0;                 // the mismatch switch, closed
  localparam real APK   = 100e-6;              // kscc_magdet's apk
  localparam real T_CMP = 5.0;                 // ns from the strobe to cmp

  // ---- the running case's panel and comparator ----
  int  heavy    = 1;        // 1: the mismatch on electrode A, 2: on B
  real mis_frac = 0.12;     // mismatch, a fraction of cp
  real rp_a     = 1380.0;   // ohm, electrode A
  real rp_b     = 1380.0;   // ohm, electrode B
  real cp       = 280e-12;  // F
  real off      = cmp_off;  // V, the comparator's trip point of HA - HB
  real droop    = md_droop; // V/s
  real lsb      = 1e-6;     // V, the resolution at which the holds are compared

  task automatic configure(input int heavy_i, input real mis_i, input real rp_a_i, input real rp_b_i,
                           input real off_i, input real droop_i);
    heavy = heavy_i; mis_frac = mis_i; rp_a = rp_a_i; rp_b = rp_b_i; off = off_i; droop = droop_i;
  endtask

  // ---- complex arithmetic on (re, im) pairs ----
  task automatic cmul(input real ar, ai, br, bi, output real cr, ci);
    cr = ar * br - ai * bi;
    ci = ar * bi + ai * br;
  endtask
  task automatic cdiv(input real ar, ai, br, bi, output real cr, ci);
    real d;
    d  = br * br + bi * bi;
    cr = (ar * br + ai * bi) / d;
    ci = (ai * br - ar * bi) / d;
  endtask

  // ---- one side seen from X: ladder, pad, panel ----
  task automatic side(input logic [3:0] code, input bit mis_on, input real rp, output real yr, yi);
    real r, c, er, ei, zr, zi, pr, pi, qr, qi;
    r = pir_r0 + pir_rs0 * code[0] + pir_rs1 * code[1] + pir_rs2 * code[2] + pir_rs3 * code[3];
    c = pir_c0 + pir_cs0 * code[0] + pir_cs1 * code[1] + pir_cs2 * code[2] + pir_cs3 * code[3];
    // electrode node: j w cp, and the mismatch 1 / (R_SW + 1 / (j w cmis)) when it is switched in
    er = 0.0; ei = W * cp;
    if (mis_on && mis_frac > 0.0) begin
      cdiv(1.0, 0.0, R_SW, -1.0 / (W * mis_frac * cp), pr, pi);
      er += pr; ei += pi;
    end
    // panel impedance from the pad: rp + 1 / Y_E
    cdiv(1.0, 0.0, er, ei, zr, zi);
    zr += rp;
    // pad node admittance: 1 / R + j w (C / 2 + C_WP) + 1 / Z_panel
    cdiv(1.0, 0.0, zr, zi, pr, pi);
    pr += 1.0 / r; pi += W * (c / 2.0 + C_WP);
    // from X: j w (C / 2 + C_WX) + (1 / R) (1 - (1 / R) / Y_pad)
    cdiv(1.0 / r, 0.0, pr, pi, qr, qi);
    yr = (1.0 - qr) / r;
    yi = -qi / r + W * (c / 2.0 + C_WX);
  endtask

  // the describing function of the CA's limit at the amplitude u (V) of its linear output
  function automatic real describe(input real u);
    real acc, th;
    if (u <= 0.0) return 1.0;
    acc = 0.0;
    for (int k = 0; k < 8; k++) begin
      th = (k + 0.5) * (PI / 2.0) / 8.0;
      acc += ca_vsat * $tanh(u * $sin(th) / ca_vsat) * $sin(th);
    end
    return acc / (4.0 * u);
  endfunction

  // ---- the channel at codes (sa, sb, ra, rb): |vod| (V, 150 kHz amplitude of VOP - VON) ----
  task automatic amplitude(input logic [4:0] sa, sb, input logic [3:0] ra, rb, output real vod);
    real na, nb, fa, fb, gr, gi, d, yar, yai, ybr, ybi, ar, ai, yfr, yfi, ysr, ysi;
    real kr, ki, tr, ti, nn, nn_prev, u;
    real a11r, a11i, a12r, a12i, a21r, a21i, a22r, a22i, b1r, b1i, b2r, b2i, detr, deti, xr, xi, x2r, x2i;
    real vr, vi, dr, di;
    na = 80.0 + drv_wa0 * sa[0] + drv_wa1 * sa[1] + drv_wa2 * sa[2] + drv_wa3 * sa[3] + drv_wa4 * sa[4];
    nb = 80.0 + drv_wb0 * sb[0] + drv_wb1 * sb[1] + drv_wb2 * sb[2] + drv_wb3 * sb[3] + drv_wb4 * sb[4];
    fa = na / (na + nb);
    fb = nb / (na + nb);
    // G = drv_g0 / (1 + j w / wp)
    cdiv(drv_g0, 0.0, 1.0, W / (2.0 * PI * drv_fp), gr, gi);
    side(ra, heavy == 1, rp_a, yar, yai);
    side(rb, heavy == 2, rp_b, ybr, ybi);
    // A = ca_a0 / (1 + j w ca_a0 / (2 pi ca_fu)); Yf = 1 / rfb + j w cfb; Ys = (2 pi fservo / j w) / rfb
    cdiv(ca_a0, 0.0, 1.0, W * ca_a0 / (2.0 * PI * ca_fu), ar, ai);
    yfr = 1.0 / ca_rfb; yfi = W * ca_cfb;
    ysr = 0.0; ysi = -(2.0 * PI * ca_fservo / W) / ca_rfb;
    nn = 1.0;
    for (int it = 0; it < 40; it++) begin
      kr = nn * ar; ki = nn * ai;               // K = N A: vod = K (X_A - X_B)
      // KCL at X_A: G fa (VDRV - (X_A + X_B) / 2) - go n_a / 80 (X_A - X_B) / 2
      //             + Yf (-K (X_A - X_B) / 2 - X_A) - Ys K (X_A - X_B) - Y_A X_A = 0;  X_B alike
      cmul(kr, ki, yfr / 2.0 + ysr, yfi / 2.0 + ysi, tr, ti);   // K (Yf / 2 + Ys)
      a11r = -gr * fa / 2.0 - drv_go * na / 160.0 - tr - yfr - yar;
      a11i = -gi * fa / 2.0 - ti - yfi - yai;
      a12r = -gr * fa / 2.0 + drv_go * na / 160.0 + tr;
      a12i = -gi * fa / 2.0 + ti;
      a21r = -gr * fb / 2.0 + drv_go * nb / 160.0 + tr;
      a21i = -gi * fb / 2.0 + ti;
      a22r = -gr * fb / 2.0 - drv_go * nb / 160.0 - tr - yfr - ybr;
      a22i = -gi * fb / 2.0 - ti - yfi - ybi;
      b1r = -gr * fa * VDRV; b1i = -gi * fa * VDRV;
      b2r = -gr * fb * VDRV; b2i = -gi * fb * VDRV;
      // Cramer: X_A = (b1 a22 - a12 b2) / det, X_B = (a11 b2 - a21 b1) / det
      cmul(a11r, a11i, a22r, a22i, detr, deti);
      cmul(a12r, a12i, a21r, a21i, tr, ti);
      detr -= tr; deti -= ti;
      cmul(b1r, b1i, a22r, a22i, xr, xi);
      cmul(a12r, a12i, b2r, b2i, tr, ti);
      xr -= tr; xi -= ti;
      cmul(a11r, a11i, b2r, b2i, x2r, x2i);
      cmul(a21r, a21i, b1r, b1i, tr, ti);
      x2r -= tr; x2i -= ti;
      cdiv(xr - x2r, xi - x2i, detr, deti, dr, di);             // X_A - X_B
      cmul(ar, ai, dr, di, vr, vi);                             // u = A (X_A - X_B)
      u = $sqrt(vr * vr + vi * vi);
      vod = nn * u;
      nn_prev = nn;
      nn = describe(u);
      if ((nn - nn_prev) < 1e-10 && (nn_prev - nn) < 1e-10) break;
    end
  endtask

  // the detector's transfer: held level (V) at the peak pk (V)
  function automatic real transfer(input real pk);
    real p[8], h[8];
    int k;
    p = '{md_p1, md_p2, md_p3, md_p4, md_p5, md_p6, md_p7, md_p8};
    h = '{md_h1, md_h2, md_h3, md_h4, md_h5, md_h6, md_h7, md_h8};
    k = 1;                              // the segment (p[k-1], p[k]); the last one goes on past md_p8
    while (k < 7 && pk >= p[k]) k++;
    return h[k-1] + (h[k] - h[k-1]) * (pk - p[k-1]) / (p[k] - p[k-1]);
  endfunction

  // the detector's held level at codes (sa, sb, ra, rb), V
  task automatic held(input logic [4:0] sa, sb, input logic [3:0] ra, rb, output real level);
    real vod, pin, q;
    amplitude(sa, sb, ra, rb, vod);
    q   = (vod / ca_vsat) ** 8;
    pin = vod / ((1.0 + q) ** 0.125);
    level = transfer($sqrt(pin * pin + APK * APK) - APK);
  endtask

  // the held level rounded to lsb, as the comparator reads it
  function automatic longint quantum(input real level);
    return longint'($floor(level / lsb + 0.5));
  endfunction

  // ---- holds, window, comparator ----
  real     ha = 0.0, hb = 0.0;     // held level at time ta, tb
  realtime ta = 0.0, tb = 0.0;
  logic    win = 1'b0;             // the window latch
  logic    win_sel = 1'b0;         // the hold that the window writes
  // what each hold holds, for the bench: the codes written last, and whether the last strobe was a tie
  logic [17:0] codes_a = '0, codes_b = '0;
  logic    valid_a = 1'b0, valid_b = 1'b0;  // written since clear()
  logic    last_tie = 1'b0;        // the last strobe compared two different codes at an equal level
  logic    last_sel = 1'b0;        // pk_sel at the last strobe
  int      strobes = 0;
  initial cmp = 1'b0;

  // the channel from power-up (the bench calls it before a run): holds at 0, window closed, cmp low
  task automatic clear();
    ha = 0.0; hb = 0.0; ta = $realtime; tb = $realtime;
    win = 1'b0; valid_a = 1'b0; valid_b = 1'b0; last_tie = 1'b0;
    cmp = 1'b0;
  endtask

  function automatic real level_now(input bit b);
    real dt;
    dt = ($realtime - (b ? tb : ta)) * 1e-9;  // s (timescale 1 ns)
    return (b ? hb : ha) + ((win && win_sel == b) ? 0.0 : droop * dt);
  endfunction

  always @(posedge pk_rst) begin
    // the hold that pk_sel selects is reset; the other one goes on drifting
    if (pk_sel) begin hb = 0.0; tb = $realtime; end
    else begin ha = 0.0; ta = $realtime; end
    win = 1'b1;
    win_sel = pk_sel;
  end

  always @(posedge cmp_clk) begin : strobe
    real level, va, vb;
    longint qa, qb;
    if (win) begin
      held(s_a, s_b, r_a, r_b, level);
      if (win_sel) begin if (level > hb) hb = level; tb = $realtime; codes_b = {s_a, s_b, r_a, r_b}; valid_b = 1'b1; end
      else begin if (level > ha) ha = level; ta = $realtime; codes_a = {s_a, s_b, r_a, r_b}; valid_a = 1'b1; end
      win = 1'b0;
    end
    va = level_now(1'b0);
    vb = level_now(1'b1);
    qa = quantum(va);
    qb = quantum(vb);
    last_tie = valid_a && valid_b && (qa == qb) && (codes_a != codes_b);
    last_sel = pk_sel;
    strobes += 1;
    cmp <= #(T_CMP) (real'(qa - qb) * lsb > off);
  end
endmodule
