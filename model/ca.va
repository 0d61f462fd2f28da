// kscc_ca: the charge amplifier (ca: folded cascode with RFB || CFB, CMFB and the differential DC servo).
//   vin        = V(xa) - V(xb)                                    XA up drives VON down and VOP up
//   u(s)       = ca_a0 / (1 + s ca_a0 / (2 pi ca_fu)) vin         open loop, one pole
//   vod        = ca_vsat tanh(u / ca_vsat)                        soft limit of the output swing
//   V(vop)     = ca_vcm + vod / 2,  V(von) = ca_vcm - vod / 2     CMFB ideal: output CM at ca_vcm
//   I(von->xa) = V(von, xa) / ca_rfb + ca_cfb dV(von, xa)/dt      feedback networks RFB || CFB,
//   I(vop->xb) = V(vop, xb) / ca_rfb + ca_cfb dV(vop, xb)/dt      output to the opposite input
//   I(xa)      = ca_cin dV(xa)/dt,  I(xb) alike                   input capacitance over the drive's swing
//   dz/dt      = (1 - son(hold)) 2 pi ca_fservo vod               DC servo's integral, frozen while HOLD is high
//   is         = z / ca_rfb                                       servo current, drawn from XA, put into XB
//   son(v)     = (1 + tanh((v - vth) / vs)) / 2                   1.2 V logic level, vth = vddl / 2
// With the servo alone, 2 is ca_rfb = vod at DC: its loop 2 (2 pi ca_fservo / s) crosses at 2 ca_fservo.
// The gain's sign is the circuit's (negative feedback through the networks); ca_a0 is read as a magnitude.
// Parameters: ca_a0 and ca_fu from the loop gain of benches/stab_ca.sp (its 150 kHz value is what the
// channel feels), ca_vsat from the CA's output swing, ca_fservo from benches/stab_servo.sp, ca_rfb and
// ca_cfb from the networks' 150 kHz admittance, ca_cin from the inputs' common-mode admittance at 150 kHz
// over the drive's swing, ca_vcm = VDD / 2.
`include "disciplines.vams"
`include "constants.vams"
`define SON(v) (0.5 * (1.0 + tanh(((v) - vth) / vs)))

module kscc_ca(xa, xb, vop, von, hold);
  inout xa, xb, vop, von;
  input hold;
  electrical xa, xb, vop, von, hold;
  electrical u, z;                        // open-loop output before the limit; servo integral (V)
  parameter real ca_rfb = 200e3 from (0:inf);
  parameter real ca_cfb = 20e-12 from [0:inf);
  parameter real ca_a0 = 3000;
  parameter real ca_fu = 15e6 from (0:inf);
  parameter real ca_vsat = 2.6 from (0:inf);
  parameter real ca_fservo = 3.5e3 from [0:inf);
  parameter real ca_cin = 1.5e-12 from [0:inf);
  parameter real ca_vcm = 1.65;
  parameter real vth = 0.6;
  parameter real vs = 0.05 from (0:inf);
  real a0, vod;
  analog begin
    // u + du/dt a0 / (2 pi ca_fu) = a0 vin (a 1 uS branch: only the equation counts)
    a0 = abs(ca_a0);
    I(u) <+ 1e-6 * (V(u) - a0 * V(xa, xb));
    I(u) <+ ddt(1e-6 * V(u) * a0 / (2 * `M_PI * ca_fu));
    vod = ca_vsat * tanh(V(u) / ca_vsat);
    V(vop) <+ ca_vcm + 0.5 * vod;
    V(von) <+ ca_vcm - 0.5 * vod;
    I(von, xa) <+ V(von, xa) / ca_rfb + ddt(ca_cfb * V(von, xa));
    I(vop, xb) <+ V(vop, xb) / ca_rfb + ddt(ca_cfb * V(vop, xb));
    I(xa) <+ ddt(ca_cin * V(xa));
    I(xb) <+ ddt(ca_cin * V(xb));
    // servo integral (a 1 nF node)
    I(z) <+ ddt(1e-9 * V(z)) - 1e-9 * (1 - `SON(V(hold))) * 2 * `M_PI * ca_fservo * vod;
    I(xa) <+ V(z) / ca_rfb;
    I(xb) <+ -V(z) / ca_rfb;
  end
endmodule
