// kscc_ca: the charge amplifier (ca: folded cascode with RFB || CFB, CMFB and the differential DC servo).
//   vin        = V(xa) - V(xb)                                    XA up drives VON down and VOP up
//   u(s)       = ca_a0 / (1 + s ca_a0 / (2 pi ca_fu)) vin         open loop, one pole
//   vod        = ca_vsat tanh(u / ca_vsat)                        soft limit of the output swing
//   V(vop)     = ca_vcm + vod / 2,  V(von) = ca_vcm - vod / 2     CMFB ideal: output CM at ca_vcm
//   I(von->xa) = V(von, xa) / ca_rfb + ca_cfb dV(von, xa)/dt      feedback networks RFB || CFB,
//   I(vop->xb) = V(vop, xb) / ca_rfb + ca_cfb dV(vop, xb)/dt      output to the opposite input
//   is(s)      = vod / ca_rfb (2 pi ca_fservo / s)                DC servo, drawn from XA, put into XB
// With the servo alone, 2 is ca_rfb = vod at DC: its loop 2 (2 pi ca_fservo / s) crosses at 2 ca_fservo.
// The gain's sign is the circuit's (negative feedback through the networks); ca_a0 is read as a magnitude.
// Parameters: ca_a0 and ca_fu from the loop gain of benches/stab_ca.sp (its 150 kHz value is what the
// channel feels), ca_vsat from the CA's output swing, ca_fservo from benches/stab_servo.sp, ca_rfb and
// ca_cfb from the networks' 150 kHz admittance, ca_vcm = VDD / 2.
`include "disciplines.vams"
`include "constants.vams"

module kscc_ca(xa, xb, vop, von);
  inout xa, xb, vop, von;
  electrical xa, xb, vop, von;
  electrical u, z;                        // open-loop output before the limit; servo integral (V)
  parameter real ca_rfb = 200e3 from (0:inf);
  parameter real ca_cfb = 20e-12 from [0:inf);
  parameter real ca_a0 = 3000;
  parameter real ca_fu = 15e6 from (0:inf);
  parameter real ca_vsat = 2.6 from (0:inf);
  parameter real ca_fservo = 3.5e3 from [0:inf);
  parameter real ca_vcm = 1.65;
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
    // servo: dz/dt = 2 pi ca_fservo vod (a 1 nF node), is = z / ca_rfb
    I(z) <+ ddt(1e-9 * V(z)) - 1e-9 * 2 * `M_PI * ca_fservo * vod;
    I(xa) <+ V(z) / ca_rfb;
    I(xb) <+ -V(z) / ca_rfb;
  end
endmodule
