// kscc_pir: the input series-resistor ladder of one side (pir), X (driver side) to PAD (electrode side).
//   R(code) = pir_r0 + sum_k pir_rs<k> son(V(r<k>))              series resistance, X to PAD
//   C(code) = pir_c0 + sum_k pir_cs<k> son(V(r<k>))              shunt capacitance, X and PAD together
//   CX(code) = pir_cx0 + sum_k pir_cxs<k> son(V(r<k>))           its share at X; C - CX at PAD
//   son(v)  = (1 + tanh((v - vth) / vs)) / 2                     1.2 V logic levels, vth = vddl / 2
// Each value is averaged over the drive's common mode 0.45..2.85 V (benches/model/param_pir.sp: the 150 kHz
// admittance at each code and CM; C with X and PAD driven together, CX the X end's share of its current,
// the pi equivalent's shunt at X).
`include "disciplines.vams"
`define SON(v) (0.5 * (1.0 + tanh(((v) - vth) / vs)))

module kscc_pir(x, pad, r0, r1, r2, r3);
  inout x, pad;
  input r0, r1, r2, r3;
  electrical x, pad, r0, r1, r2, r3;
  parameter real pir_r0 = 140 from (0:inf);
  parameter real pir_rs0 = 20, pir_rs1 = 40, pir_rs2 = 80, pir_rs3 = 160;
  parameter real pir_c0 = 2e-12 from [0:inf);
  parameter real pir_cs0 = 0, pir_cs1 = 0, pir_cs2 = 0, pir_cs3 = 0;
  parameter real pir_cx0 = 1e-12 from [0:inf);
  parameter real pir_cxs0 = 0, pir_cxs1 = 0, pir_cxs2 = 0, pir_cxs3 = 0;
  parameter real vth = 0.6;
  parameter real vs = 0.05 from (0:inf);
  real b0, b1, b2, b3, r, c, cx;
  analog begin
    b0 = `SON(V(r0)); b1 = `SON(V(r1)); b2 = `SON(V(r2)); b3 = `SON(V(r3));
    r = pir_r0 + pir_rs0 * b0 + pir_rs1 * b1 + pir_rs2 * b2 + pir_rs3 * b3;
    c = pir_c0 + pir_cs0 * b0 + pir_cs1 * b1 + pir_cs2 * b2 + pir_cs3 * b3;
    cx = pir_cx0 + pir_cxs0 * b0 + pir_cxs1 * b1 + pir_cxs2 * b2 + pir_cxs3 * b3;
    I(x, pad) <+ V(x, pad) / r;
    I(x) <+ ddt(cx * V(x));
    I(pad) <+ ddt((c - cx) * V(pad));
  end
endmodule
