// kscc_comp: the comparator (comp: StrongARM and SR latch) with its offset.
//   b      = bmax tanh((V(ha) - V(hb) - cmp_off) / vin)                  input, bounded below the fold
//   dr/dt  = son(clk) (r - r^3 + b) / treg - (1 - son(clk)) r / trs       decision: regenerates to +-1 while
//                                                                          CLK is high, reset to 0 while low
//   dy/dt  = son(clk) (r - y) / tlat + (1 - son(clk)) (y - y^3 - yb) / tlat
//                                                                          SR latch: takes the decision while
//                                                                          CLK is high, holds +-1 while low
//   V(out) = vddl (1 + tanh(4 y)) / 2                                     1 (vddl) when HA - HB > cmp_off
//   son(v) = (1 + tanh((v - vth) / vs)) / 2                               1.2 V logic clock, vth = vddl / 2
// yb, a small bias of the latch, gives it a defined start (OUT low) from power-up, as the circuit has.
// Parameter cmp_off: the trip point of HA - HB (benches/magdet.sp's decisions, comp's offset).
`include "disciplines.vams"
`define SON(v) (0.5 * (1.0 + tanh(((v) - vth) / vs)))

module kscc_comp(ha, hb, clk, out);
  input ha, hb, clk;
  output out;
  electrical ha, hb, clk, out;
  electrical r, y;                        // decision and latch states, about -1..1 V
  parameter real cmp_off = 0;
  parameter real vddl = 1.2 from (0:inf);
  parameter real vth = 0.6;
  parameter real vs = 0.05 from (0:inf);
  parameter real vin = 1e-3 from (0:inf); // input difference that regenerates at full speed
  parameter real bmax = 0.3 from (0:0.38]; // below the fold 2 / (3 sqrt(3)): the states stay +-1.1
  parameter real treg = 2e-9 from (0:inf);
  parameter real trs = 20e-9 from (0:inf);
  parameter real tlat = 2e-9 from (0:inf);
  parameter real yb = 0.05 from [0:0.3];
  real sc, b;
  analog begin
    sc = `SON(V(clk));
    b = bmax * tanh((V(ha) - V(hb) - cmp_off) / vin);
    I(r) <+ ddt(1e-9 * V(r)) - 1e-9 * (sc * (V(r) - V(r) * V(r) * V(r) + b) / treg - (1 - sc) * V(r) / trs);
    I(y) <+ ddt(1e-9 * V(y)) - 1e-9 * (sc * (V(r) - V(y)) + (1 - sc) * (V(y) - V(y) * V(y) * V(y) - yb)) / tlat;
    V(out) <+ vddl * 0.5 * (1 + tanh(4 * V(y)));
  end
endmodule
