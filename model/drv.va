// kscc_drv: the ICMFB driver (drv_ota + drv_out) as a common-mode loop whose whole output current splits
// in the unit ratio of the two outputs (design review R3): whatever the outputs feed, panel, ladder or the
// charge amplifier's feedback networks, output A carries (80 + wa) / (160 + wa + wb) of it.
//   e      = V(vdrv) - (V(xa) + V(xb)) / 2                       CM error
//   i(s)   = drv_g0 / (1 + s / (2 pi drv_fp)) e                 total current into XA and XB
//   wa     = sum_k drv_wa<k> son(V(sa<k>)),  wb alike           extra units of each output
//   into XA: i (80 + wa) / (160 + wa + wb) - drv_go (80 + wa) / 80 (V(xa) - (V(xa) + V(xb)) / 2)
//            - drv_co dV(xa)/dt
//   into XB: the same with b
//   son(v) = (1 + tanh((v - vth) / vs)) / 2                     1.2 V logic levels, vth = vddl / 2
// The output conductance scales with the units that are on (a group of n units is n units in parallel);
// the output capacitance (drains, Miller capacitors) does not: every unit's drain stays on its output.
// Parameters: drv_wa*, drv_wb* from drv_out's per-code current share (held outputs); drv_g0, drv_fp from
// the loop of benches/stab_drv.sp; drv_go and drv_co from drv_out's differential output admittance at
// code 0.
`include "disciplines.vams"
`include "constants.vams"
`define SON(v) (0.5 * (1.0 + tanh(((v) - vth) / vs)))

module kscc_drv(vdrv, xa, xb, sa0, sa1, sa2, sa3, sa4, sb0, sb1, sb2, sb3, sb4);
  input vdrv, sa0, sa1, sa2, sa3, sa4, sb0, sb1, sb2, sb3, sb4;
  inout xa, xb;
  electrical vdrv, xa, xb, sa0, sa1, sa2, sa3, sa4, sb0, sb1, sb2, sb3, sb4;
  electrical f;                           // the CM error through the loop's pole, in volts
  parameter real drv_wa0 = 1, drv_wa1 = 2, drv_wa2 = 4, drv_wa3 = 8, drv_wa4 = 16;
  parameter real drv_wb0 = 1, drv_wb1 = 2, drv_wb2 = 4, drv_wb3 = 8, drv_wb4 = 16;
  parameter real drv_g0 = 0.2 from (0:inf);
  parameter real drv_fp = 16e3 from (0:inf);
  parameter real drv_go = 1e-6 from [0:inf);
  parameter real drv_co = 2.5e-12 from [0:inf);
  parameter real vth = 0.6;
  parameter real vs = 0.05 from (0:inf);
  real vcx, na, nb, itot;
  analog begin
    vcx = 0.5 * (V(xa) + V(xb));
    // pole of the loop: f + df/dt / (2 pi fp) = e (a 1 mS branch: only the equation counts)
    I(f) <+ 1e-3 * (V(f) - (V(vdrv) - vcx));
    I(f) <+ ddt(1e-3 * V(f) / (2 * `M_PI * drv_fp));
    itot = drv_g0 * V(f);
    na = 80 + drv_wa0 * `SON(V(sa0)) + drv_wa1 * `SON(V(sa1)) + drv_wa2 * `SON(V(sa2))
            + drv_wa3 * `SON(V(sa3)) + drv_wa4 * `SON(V(sa4));
    nb = 80 + drv_wb0 * `SON(V(sb0)) + drv_wb1 * `SON(V(sb1)) + drv_wb2 * `SON(V(sb2))
            + drv_wb3 * `SON(V(sb3)) + drv_wb4 * `SON(V(sb4));
    // I(x) <+ is the current out of the node: the driver's current into it enters with a minus sign
    I(xa) <+ -itot * na / (na + nb) + drv_go * na / 80 * (V(xa) - vcx);
    I(xb) <+ -itot * nb / (na + nb) + drv_go * nb / 80 * (V(xb) - vcx);
    I(xa) <+ ddt(drv_co * V(xa));
    I(xb) <+ ddt(drv_co * V(xb));
  end
endmodule
