// kscc_panel: one electrode of the touch panel, as the calibration bench wires it (design review R2).
// Rp from the pad to the electrode node E, Cp from E to ground; behind E, each through a bench switch
// of ron, the mismatch capacitor cmis and the touch capacitor ctouch, the switches closed smoothly by
// the logic-level voltages mis and touch:
//   I(pad -> E)  = V(pad, E) / rp
//   I(E)         = cp dV(E)/dt
//   I(E -> M)    = V(E, M) (son(mis) / ron + 1 / roff),   I(M) = cmis dV(M)/dt   (T and ctouch alike)
//   son(v)       = (1 + tanh((v - vth) / vs)) / 2
// An open switch leaves its capacitor at its charge, as the bench's switch does.
// Values: the panel of every bench (architecture, Benches): rp 1380 ohm, cp 280 pF, 12 % = 33.6 pF,
// touch 40 fF, bench switch 5 ohm (benches/calib.sp); vth = vddl / 2.
`include "disciplines.vams"
`define SON(v) (0.5 * (1.0 + tanh(((v) - vth) / vs)))

module kscc_panel(pad, mis, touch);
  inout pad;
  input mis, touch;
  electrical pad, mis, touch;
  electrical e, m, t;                     // electrode node, mismatch and touch capacitor nodes
  parameter real rp = 1380 from (0:inf);
  parameter real cp = 280e-12 from [0:inf);
  parameter real cmis = 33.6e-12 from [0:inf);
  parameter real ctouch = 40e-15 from [0:inf);
  parameter real vth = 0.6;               // logic threshold, vddl / 2
  parameter real vs = 0.05 from (0:inf);  // width of the smooth threshold
  parameter real ron = 5 from (0:inf);    // bench switch, closed
  parameter real roff = 1e12 from (0:inf);
  analog begin
    I(pad, e) <+ V(pad, e) / rp;
    I(e) <+ ddt(cp * V(e));
    I(e, m) <+ V(e, m) * (`SON(V(mis)) / ron + 1.0 / roff);
    I(m) <+ ddt(cmis * V(m));
    I(e, t) <+ V(e, t) * (`SON(V(touch)) / ron + 1.0 / roff);
    I(t) <+ ddt(ctouch * V(t));
  end
endmodule
