ca_dc: the charge amplifier's differential DC output at calibrated codes, drive on
* What it measures: ca_dc_v, the magnitude of the mean of VOP - VON over the last two whole drive periods
* (160..173.333 us), in V: the DC that the magnitude detector, a peak detector, would read on top of
* the amplitude. Own rows ca_dc (max 0.3 V, every corner) and ca_dc_mismatch (the same over 5 fixed-seed
* mismatch samples at tt); the budget is the architecture's "CA output DC <= 0.3 V differential over
* mismatch samples" (DC path of the driver's differential current; design review R10, R19).
* The driver's output units leave a differential DC current between XA and XB (their PMOS and NMOS halves
* mismatch); the charge amplifier's DC servo takes it, so the residue is the servo's own offset and what
* its finite DC loop gain leaves. Own figures, as text on the case line: the same mean over the two periods
* before (146.667..160 us: the servo settled if the two agree) and the differential peak.
* Circuit: the channel's analog path as in spice/channel.spice, calibrated codes for the 12 % panel on
* electrode A as the calibration found them at tt (s_a = 9, s_b = 0, r_a = 0, r_b = 10): bias from a
* 10 uA IREF with 10 MOhm across it; drv_ota and drv_out (code bits at 3.3 V levels through 1 kOhm, as
* from ls_up); both pir ladders (gates the same way); panels 313.6 pF (A) and 280 pF (B), each behind
* 1380 ohm; the ca with its loops closed as in the channel; magdet as its load, holding (PK_RST, PK_SEL,
* CMP_CLK low through 1 kOhm; comp not instantiated); the channel's wire-load estimates.
* Drive: VDRV = 1.65 V + 1.2 V sin(2 pi 150 kHz t) through 50 ohm, from t = 0. Start: from zero with the
* supply ramped up in 5 us (uic), as the calib and power benches start, so that no operating point is
* solved (review finding R29; the thd bench's, on much the same circuit, fell to ngspice's transient
* fallback at tt). The servo takes the driver's differential DC from power-up, and the DC that the
* 2.4 Vpp drive rectifies in the class-AB units, with its time constant (20..27 us at the corners,
* benches/stab_servo.sp: 1.6 V to 20 mV in 75..103 us), so the run lasts 26 periods and reads the last
* two, after 6 time constants.
* Option rshunt=1e12 puts 1 TOhm from every node to ground (magdet's hold nodes, capacitors behind open
* switches); it moves no figure here.
* Corner parameters: {vdd}.

VSUP vsup 0 PWL(0 0 5u {vdd})
RSUP vsup VDD 0.5
IREF VDD iref 10u
RREF VDD iref 10Meg
XBIAS VDD 0 iref ibdrv ibca ibmd VCM bias

VDRVS vdrvs 0 dc 1.65 sin(1.65 1.2 150k 0 0 0)
RDRV vdrvs vdrv 50

XOTA VDD 0 vdrv XA XB PG NG ibdrv drv_ota
* s_a = 9 (bits 0 and 3), s_b = 0
XOUT VDD 0 PG NG XA XB hi lo lo hi lo lob hib hib lob hib lo lo lo lo lo hib hib hib hib hib drv_out
* r_a = 0, r_b = 10 (bits 1 and 3)
XPIRA VDD 0 XA PAD_A lo lo lo lo hib hib hib hib pir
XPIRB VDD 0 XB PAD_B lo hi lo hi hib lob hib lob pir
XCA VDD 0 XA XB VOP VON VCM ibca VON VOP CMC CMC 0 VDD ca
XMD VDD 0 VOP VON lo lo lo HA HB ibmd magdet
VHI his 0 {vdd}
RHI his hi 1k
RHIB his hib 1k
VLO los 0 0
RLO los lo 1k
RLOB los lob 1k

* wire-load estimates as in the channel
XCWXA XA 0 cparasitic c=60f
XCWXB XB 0 cparasitic c=60f
XCWOP VOP 0 cparasitic c=40f
XCWON VON 0 cparasitic c=40f
XCWPA PAD_A 0 cparasitic c=100f
XCWPB PAD_B 0 cparasitic c=100f

* panel: 12 % on electrode A
RPA PAD_A EA 1380
CPA EA 0 313.6p
RPB PAD_B EB 1380
CPB EB 0 280p

.control
set num_threads=1
option rshunt=1e12
save VOP VON
tran 20n 173.3333u 0 50n uic
let vd = v(VOP) - v(VON)
let dcl = 1e3
let dcp = 1e3
let dmax = 1e3
let dmin = -1e3
meas tran dcl avg vd from=160u to=173.3333u > /dev/null
meas tran dcp avg vd from=146.6667u to=160u > /dev/null
meas tran dmax max vd from=160u to=173.3333u > /dev/null
meas tran dmin min vd from=160u to=173.3333u > /dev/null
let ca_dc_v = abs(dcl)
let pk = max(abs(dmax), abs(dmin))
echo "ca_dc_v = $&ca_dc_v"
echo "case: mean of VOP - VON $&dcl V over 160..173.333 us, $&dcp V over 146.667..160 us; differential peak $&pk V"
.endc
.end
