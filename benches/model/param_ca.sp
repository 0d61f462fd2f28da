* param_ca: the charge amplifier's model parameters (kscc_ca): feedback network, differential gain A(f),
* output limit, DC servo and output common mode. A deck body: `python3 -m kscc.modelfit` writes it into
* its run deck after a title and the corner's .include lines ($SIGNOFF_HEADER, $SIGNOFF_NETLIST).
* Fixture: ca as its two parts (ca_amp, ca_servo, as inside ca), the feedback networks' far ends tied to
*   the outputs as in the channel (FA = VON, FB = VOP) through 0 V meters VFA, VFB, the CMFB closed
*   (CMO = CMI), the servo's outputs reaching XA, XB through 0 V meters VMA, VMB; on VOP, VON the magdet
*   cell (holding: PK_RST, PK_SEL, CMP_CLK low through 1 kOhm; its holds left to themselves) and the
*   channel's wire-load estimates; bias from a 10 uA IREF with 10 MOhm across it (IB_DRV unused, as
*   benches/magdet.sp leaves it).
*   The inputs are driven, not loaded: XA and XB each have 1 F to an AC source (+-0.5 V differential) and
*   10 kOhm to a DC level 1.65 V (the VDRV level the driver holds them on). At DC the amplifier's loops
*   set the operating point as in the channel (the servo nulls VOP - VON); from 1.5 Hz up the inputs follow
*   the sources. Every figure here is a ratio at the ca's own pins (VOD/VID, a network's current over its
*   voltage, the servo's current over VOD), which the input side's loads (driver, ladders, panel) do not
*   enter; leaving them out keeps the drawn driver's operating points out of this deck.
* Analyses:
*   op      ca_vcm = (V(VOP) + V(VON))/2 (printed)
*   ac      10 points a decade 1.5 Hz .. 15 MHz (150 kHz and 1.5 kHz are points); record ca_ac.dat:
*           Re, Im of A = (V(VOP) - V(VON))/(V(XA) - V(XB)); of each network's admittance, its current
*           (meter VFA, VFB) over V(FA) - V(XA), V(FB) - V(XB); of the servo's current per side,
*           (i(VMA) - i(VMB))/2 (sunk from XA, sourced into XB), over V(VOP) - V(VON)
*   ac      inputs in phase, 150 kHz, at the common modes 1.65 V + 1.2 V sin(theta), theta = (i + 1/2)
*           30 deg (6 levels, as benches/model/param_pir.sp): ca_cm{m} and ca_cin_m{m}, Im / (2 pi 150 kHz)
*           of the current into the input pins (meters VPA, VPB; amplifier and servo) plus the networks'
*           current (VFA, VFB) over V(XA), the mean of both sides (printed)
*   dc      the 10 kOhm set to 1 mOhm, so the DC sources force the inputs: V(XA) - V(XB) swept from -30
*           to +30 mV in 0.5 mV steps about 1.65 V (XB mirrored by EB): record ca_dc.dat, VOD and VID.
*           The servo's current then flows into the sources and leaves the amplifier's transfer alone.
* Option rshunt=1e12 (1 TOhm from every node) gives magdet's hold nodes a DC path, as benches/stab_ca.sp.
* Corner parameters used: {vdd}.

VDD vdd0 0 {vdd}
RVDD vdd0 VDD 0.5
VSS VSS 0 0
IREF VDD IREF 10u
RREF VDD IREF 10Meg
XBIAS VDD VSS IREF IB_DRV IB_CA IB_MD VCM bias

* the amplifier and its servo, loops closed as in the channel, meters at the loop-break points and inputs
XAMP VDD VSS XAP XBP VOP VON VCM IB_CA FA FB CMC CMC NC PC ca_amp
XSRV VDD VSS XAS XBS VOP VON IB_CA NC PC SV SV VSS VDD ca_servo
VFA VON FA 0
VFB VOP FB 0
VPA XA XAP 0
VPB XB XBP 0
VMA XAP XAS 0
VMB XBP XBS 0

* output loads: the magnitude detector (holding) and the channel's wire estimates
XMD VDD VSS VOP VON PK_RST PK_SEL CMP_CLK HA HB IB_MD magdet
RPKR PK_RST VSS 1k
RPKS PK_SEL VSS 1k
RPKC CMP_CLK VSS 1k
XCWOP VOP VSS cparasitic c=40f
XCWON VON VSS cparasitic c=40f
XCWXA XA VSS cparasitic c=60f
XCWXB XB VSS cparasitic c=60f

* inputs: AC through 1 F, DC through RCA, RCB (10 kOhm; 1 mOhm for the DC sweep)
CXA XA xaac 1
CXB XB xbac 1
VXAAC xaac 0 dc 0 ac 0.5
VXBAC xbac 0 dc 0 ac 0.5 180
VCMS cm 0 dc 1.65
VDIF xad cm dc 0
EB xbd cm cm xad 1
RCA XA xad 10k
RCB XB xbd 10k

.control
set num_threads=1
option rshunt=1e12
save VOP VON XA XB FA FB VFA#branch VFB#branch VMA#branch VMB#branch VPA#branch VPB#branch
op
let ca_vcm = (v(VOP) + v(VON))/2
print ca_vcm
destroy all
ac dec 10 1.5 15meg
let vod = v(VOP) - v(VON)
let vid = v(XA) - v(XB)
let a = vod/vid
let ya = i(VFA)/(v(FA) - v(XA))
let yb = i(VFB)/(v(FB) - v(XB))
let ys = (i(VMA) - i(VMB))/2/vod
let a_re = real(a)
let a_im = imag(a)
let ya_re = real(ya)
let ya_im = imag(ya)
let yb_re = real(yb)
let yb_im = imag(yb)
let ys_re = real(ys)
let ys_im = imag(ys)
wrdata ca_ac.dat a_re a_im ya_re ya_im yb_re yb_im ys_re ys_im
destroy all
* inputs in phase at each common mode: the current into the ca's input pins beyond its networks
alter @VXBAC[acphase] = 0
let m = 0
foreach cm 0.49089 0.80147 1.33942 1.96058 2.49853 2.80911
  set ms = "$&m"
  alter VCMS dc = $cm
  ac lin 1 150k 150k
  let ya = (i(VPA) + i(VFA))/v(XA)
  let yb = (i(VPB) + i(VFB))/v(XB)
  let ca_cm{$ms} = $cm
  let ca_cin_m{$ms} = imag(ya + yb)/2/(2*pi*150e3)
  print ca_cm{$ms} ca_cin_m{$ms}
  destroy all
  let m = m + 1
end
alter @VXBAC[acphase] = 180
alter VCMS dc = 1.65
alter RCA 1e-3
alter RCB 1e-3
dc VDIF -15m 15m 0.25m
let vod = v(VOP) - v(VON)
let vid = v(XA) - v(XB)
wrdata ca_dc.dat vod vid
.endc
.end
