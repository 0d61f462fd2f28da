// kscc_magdet: the magnitude detector (magdet): peak of |VOP - VON| held on HA or HB, read as the held
// level the circuit gives at the strobe (its transfer table), with the circuit's detection window.
//   pk       = sqrt(vd^2 + apk^2) - apk,  vd = V(vop) - V(von)          |vd|, smooth at 0
//   h(pk)    = piecewise-linear through (md_p<k>, md_h<k>), k = 1..8, straight on past md_p8
//   win      : dwin/dt = (son(pkrst) (1 - win) - son(cmpclk) win) / tlat
//              the window latch: set by PK_RST, cleared by the strobe CMP_CLK
//   ea, eb   = (1 - son(pksel)) win, son(pksel) win                       which hold is written
//   dHA/dt   = ea (1 - son(pkrst)) chg(h(pk) - HA) / tchg                 charge to the held level, never down
//              - (1 - son(pksel)) son(pkrst) HA / trst                    reset of the written hold
//              + md_droop (1 - ea)                                        droop while holding
//   dHB/dt   the same with eb and son(pksel)
//   chg(x)   = (x + sqrt(x^2 + dchg^2)) / 2                               a smooth ideal diode
//   son(v)   = (1 + tanh((v - vth) / vs)) / 2                             1.2 V logic levels, vth = vddl / 2
// The table keeps the detector's floor (0.536 V at tt) and its small-signal slope near the residual
// (0.4..0.5 near 0.1 V): the end of calibration is decided there, as on the circuit (design review R17).
// Parameters: md_p*, md_h* from the held level at the strobe of benches/magdet.sp at each peak (the
// table of spice/magdet.spice's header), md_droop from its hold_droop figure over two slots.
`include "disciplines.vams"
`define SON(v) (0.5 * (1.0 + tanh(((v) - vth) / vs)))
`define CHG(x) (0.5 * ((x) + sqrt((x) * (x) + dchg * dchg)))

module kscc_magdet(vop, von, pkrst, pksel, cmpclk, ha, hb);
  input vop, von, pkrst, pksel, cmpclk;
  output ha, hb;
  electrical vop, von, pkrst, pksel, cmpclk, ha, hb;
  electrical w;                           // the window latch, 0..1 V
  parameter real md_p1 = 0, md_p2 = 0.05, md_p3 = 0.1, md_p4 = 0.2;
  parameter real md_p5 = 0.5, md_p6 = 1.0, md_p7 = 1.5, md_p8 = 2.2;
  parameter real md_h1 = 0.536, md_h2 = 0.545, md_h3 = 0.566, md_h4 = 0.618;
  parameter real md_h5 = 0.796, md_h6 = 1.108, md_h7 = 1.427, md_h8 = 1.882;
  parameter real md_droop = 0;            // V/s, signed
  parameter real vth = 0.6;
  parameter real vs = 0.05 from (0:inf);
  parameter real ch = 3e-12 from (0:inf); // hold capacitor (sets only the scale of the node equations)
  parameter real tchg = 20e-9 from (0:inf);
  parameter real trst = 20e-9 from (0:inf);
  parameter real tlat = 2e-9 from (0:inf);
  parameter real dchg = 20e-6 from (0:inf);
  parameter real apk = 100e-6 from (0:inf);
  real vd, pk, h, sr, ss, sc, ea, eb;
  analog begin
    vd = V(vop, von);
    pk = sqrt(vd * vd + apk * apk) - apk;
    if (pk < md_p2)
      h = md_h1 + (md_h2 - md_h1) * (pk - md_p1) / (md_p2 - md_p1);
    else if (pk < md_p3)
      h = md_h2 + (md_h3 - md_h2) * (pk - md_p2) / (md_p3 - md_p2);
    else if (pk < md_p4)
      h = md_h3 + (md_h4 - md_h3) * (pk - md_p3) / (md_p4 - md_p3);
    else if (pk < md_p5)
      h = md_h4 + (md_h5 - md_h4) * (pk - md_p4) / (md_p5 - md_p4);
    else if (pk < md_p6)
      h = md_h5 + (md_h6 - md_h5) * (pk - md_p5) / (md_p6 - md_p5);
    else if (pk < md_p7)
      h = md_h6 + (md_h7 - md_h6) * (pk - md_p6) / (md_p7 - md_p6);
    else
      h = md_h7 + (md_h8 - md_h7) * (pk - md_p7) / (md_p8 - md_p7);
    sr = `SON(V(pkrst));
    ss = `SON(V(pksel));
    sc = `SON(V(cmpclk));
    // window latch (a 1 nF node)
    I(w) <+ ddt(1e-9 * V(w)) - 1e-9 * (sr * (1 - V(w)) - sc * V(w)) / tlat;
    ea = (1 - ss) * V(w);
    eb = ss * V(w);
    I(ha) <+ ddt(ch * V(ha)) - ch * (ea * (1 - sr) * `CHG(h - V(ha)) / tchg
                                      - (1 - ss) * sr * V(ha) / trst + md_droop * (1 - ea));
    I(hb) <+ ddt(ch * V(hb)) - ch * (eb * (1 - sr) * `CHG(h - V(hb)) / tchg
                                      - ss * sr * V(hb) / trst + md_droop * (1 - eb));
  end
endmodule
