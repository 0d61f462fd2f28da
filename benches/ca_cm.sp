ca_cm: charge-amplifier output common-mode ripple over the full input swing, and gm over input CM
* What it measures (own figures, no locked row; evidence for the design review's R3 and the folding
* sources that track the steered tails), on one ca instance closed as in the channel (FA = VON, FB = VOP,
* CMO = CMI) with its real neighbours:
*   cm_ripple_mv  transient: VDRV = 1.65 V + 1.2 V sin(2 pi 150 kHz t) through 50 ohm into the ICMFB driver,
*                 so that XA and XB ride together 0.45..2.85 V (2.4 Vpp) on the driver's drains through
*                 the panels; the 12 % mismatch on electrode A at codes 0 gives the differential signal
*                 (the uncalibrated case the calibration starts from); (max - min)/2 of (VOP + VON)/2
*                 over the last two whole periods (26.667..40 us, after four periods of settling), in mV.
*   gm_min_ms     VDRV set 0.45..2.85 V in 100 mV steps (the driver sets the input CM); the smallest
*                 per-side gm d(I_VOP - I_VON)/d(V_XA - V_XB) in mS, I_VOP and I_VON the currents out of
*                 the ca output pins (0 V sources VMOP, VMON), from two 1 kHz AC runs at each level (each
*                 on its own operating point), since the loop stays closed and the ca's output
*                 conductance must be taken out: (1) differential injection at the far ends (VIA, VIB),
*                 (2) at the output pins (VMOP, VMON); with i = gm vi + go vo for both,
*                 gm = Re (i1 vo2 - i2 vo1)/(vi1 vo2 - vi2 vo1) (vi = V_XA - V_XB, vo = V_VOP - V_VON at
*                 the pins).
* Also printed as own figures: xa_pp_v (the XA swing reached, peak to peak), vdiff_pk_v (differential
* output peak) and ivdd_ma (mean VDD current of the ca instance, the bias cell and its 10 uA reference,
* through the 0 V source VMET, in mA). The case line echoes, as text, the VDRV of the smallest gm, and gm
* at both ends with the input CM reached there ((XA + XB)/2 at the operating point).
* Loads, every block by its next stage as in the channel: on XA, XB the ICMFB driver (drv_ota senses
* their CM, drv_out's drains at drive code 0 on both outputs, gates from 3.3 V levels through 1 kOhm as
* from ls_up), per side the pir ladder at code 0 and the panel (Rp 1380 ohm to the electrode, Cp 280 pF
* to ground; +33.6 pF on electrode A through a 10 ohm switch); on VOP, VON the magdet cell (holding:
* PK_RST, PK_SEL, CMP_CLK low through 1 kOhm from 0 V; its HA, HB hold capacitors left to themselves, comp not
* instantiated); the channel's wire-load estimates. Bias: the bias cell from a 10 uA IREF with 10 MOhm
* across it; IB_DRV to drv_ota, IB_CA to ca, IB_MD to magdet.
* A measure that fails leaves its start value: a 1000 mV ripple, gm 0, and so on.
* Measures write to /dev/null so that only the echo lines print figures.
* Convergence: ngspice option rshunt=1e12 (set in .control) puts 1 TOhm from every node to ground, so that
* magdet's hold nodes (capacitors behind open switches) have a DC path; without it the cold operating
* point fell back to a transient one that failed at some levels. 1 TOhm against the loops' impedances
* (at most a few MOhm) moves no figure printed here.
* Corner parameters used: {vdd}.
VDD vdd0 0 {vdd}
RVDD vdd0 VDD 0.5
VSS VSS 0 0
* metered supply of the ca, the bias cell and the reference (ivdd_ma)
VMET VDD VDDM DC 0
IREF VDDM IREF 10u
RREF VDDM IREF 10Meg
XBIAS VDDM VSS IREF IB_DRV IB_CA IB_MD VCM bias
* drive: VDRV through 50 ohm (DC level for the sweeps, the sine for the transient)
VDRVS vdrvs 0 DC 1.65 SIN(1.65 1.2 150k 0 0 0)
RDRV vdrvs VDRV 50
* ICMFB driver: drv_ota holds the CM of XA, XB on VDRV through drv_out; drive code 0 on both outputs
XOTA VDD VSS VDRV XA XB PG NG IB_DRV drv_ota
XOUT VDD VSS PG NG XA XB SLO SLO SLO SLO SLO SHI SHI SHI SHI SHI SLO SLO SLO SLO SLO SHI SHI SHI SHI SHI
+ drv_out
VSHI shis 0 {vdd}
RSHI shis SHI 1k
RSLO SLO VSS 1k
XCWPG PG VSS cparasitic c=80f
XCWNG NG VSS cparasitic c=80f
* charge amplifier, closed as in the channel; 0 V sources at its output pins (VMOP, VMON: output
* currents) and in the feedback far ends (VIA, VIB); all four set only for the gm sweeps
XCA VDDM VSS XA XB VOPI VONI VCM IB_CA FA FB CMC CMC ca
VMOP VOPI VOP DC 0 AC 0
VMON VONI VON DC 0 AC 0
VIA VON FA DC 0 AC 0
VIB VOP FB DC 0 AC 0
* output loads: the magnitude detector (holding) and wire estimates as in the channel
XMD VDD VSS VOP VON PK_RST PK_SEL CMP_CLK HA HB IB_MD magdet
RPKR PK_RST VSS 1k
RPKS PK_SEL VSS 1k
RPKC CMP_CLK VSS 1k
XCWOP VOP VSS cparasitic c=40f
XCWON VON VSS cparasitic c=40f
* inputs: wire estimates (the driver's drains are on XA, XB above)
XCWXA XA VSS cparasitic c=60f
XCWXB XB VSS cparasitic c=60f
* ladders at code 0 (every bypass on), gates from the rails through 10 kOhm
XPIRA VDD VSS XA PAD_A RLO RLO RLO RLO RHI RHI RHI RHI pir
XPIRB VDD VSS XB PAD_B RLO RLO RLO RLO RHI RHI RHI RHI pir
RRLO RLO VSS 10k
RRHI shis RHI 10k
XCWPA PAD_A VSS cparasitic c=100f
XCWPB PAD_B VSS cparasitic c=100f
* panel: Rp to the electrode node, Cp to ground; 12 % mismatch on A behind a 10 ohm switch
RPA PAD_A EA 1380
CPA EA VSS 280p
RSWA EA EMA 10
CMMA EMA VSS 33.6p
RPB PAD_B EB 1380
CPB EB VSS 280p
.control
set num_threads=1
option rshunt=1e12
save VOP VON VOPI VONI XA XB VMET#branch VMOP#branch VMON#branch
* ---- gm over the input CM: VDRV from 0.45 to 2.85 V in 100 mV steps, two 1 kHz AC runs at each (an
* operating point of its own): (1) VIA/VIB +-1/2, (2) VMOP/VMON +-1/2
alter @VIB[acphase] = 180
alter @VMON[acphase] = 180
set gmbest = 1e9
set vbest = 0
set gm_lo = 0
set gm_hi = 0
set xcm_lo = 0
set xcm_hi = 0
foreach vd 0.45 0.55 0.65 0.75 0.85 0.95 1.05 1.15 1.25 1.35 1.45 1.55 1.65 1.75 1.85 1.95 2.05 2.15 2.25 2.35 2.45 2.55 2.65 2.75 2.85
  alter VDRVS dc = $vd
  if $vd = 0.45
    op
    let xcmk = (v(XA) + v(XB))/2
    set xcm_lo = "$&xcmk"
  end
  if $vd = 2.85
    op
    let xcmk = (v(XA) + v(XB))/2
    set xcm_hi = "$&xcmk"
  end
  alter VIA acmag = 0.5
  alter VIB acmag = 0.5
  alter VMOP acmag = 0
  alter VMON acmag = 0
  ac lin 1 1k 1k
  let i1 = i(VMOP) - i(VMON)
  let vi1 = v(XA) - v(XB)
  let vo1 = v(VOPI) - v(VONI)
  set p1 = $curplot
  alter VIA acmag = 0
  alter VIB acmag = 0
  alter VMOP acmag = 0.5
  alter VMON acmag = 0.5
  ac lin 1 1k 1k
  let i2 = i(VMOP) - i(VMON)
  let vi2 = v(XA) - v(XB)
  let vo2 = v(VOPI) - v(VONI)
  let gmc = 1000*({$p1}.i1*vo2 - i2*{$p1}.vo1)/({$p1}.vi1*vo2 - vi2*{$p1}.vo1)
  let gmk = real(gmc)
  let gmb = $gmbest
  if gmk lt gmb
    set gmbest = "$&gmk"
    set vbest = $vd
  end
  if $vd = 0.45
    set gm_lo = "$&gmk"
  end
  if $vd = 2.85
    set gm_hi = "$&gmk"
  end
  destroy all
end
alter VMOP acmag = 0
alter VMON acmag = 0
op
let gm_min_ms = $gmbest
if gm_min_ms gt 1e8
  let gm_min_ms = 0
end
echo "gm_min_ms = $&gm_min_ms"
echo "case: gm smallest at VDRV $vbest V; at VDRV 0.45 V (input CM $xcm_lo V) $gm_lo mS, at 2.85 V (input CM $xcm_hi V) $gm_hi mS"
* ---- transient: 6 periods from the operating point at 1.65 V, measure the last two
alter VDRVS dc = 1.65
tran 20n 40u
let vocm = (v(VOP) + v(VON))/2
let vdif = v(VOP) - v(VON)
let cmmax = 1
let cmmin = -1
let xamax = 0
let xamin = 0
let dmax = 1e3
let dmin = -1e3
let ivdd = 1
meas tran cmmax max vocm from=26.667u to=40u > /dev/null
meas tran cmmin min vocm from=26.667u to=40u > /dev/null
meas tran xamax max v(XA) from=26.667u to=40u > /dev/null
meas tran xamin min v(XA) from=26.667u to=40u > /dev/null
meas tran dmax max vdif from=26.667u to=40u > /dev/null
meas tran dmin min vdif from=26.667u to=40u > /dev/null
meas tran ivdd avg i(VMET) from=26.667u to=40u > /dev/null
let cm_ripple_mv = (cmmax - cmmin)/2*1000
let xa_pp_v = xamax - xamin
let vdiff_pk_v = (dmax - dmin)/2
let ivdd_ma = ivdd*1000
echo "cm_ripple_mv = $&cm_ripple_mv"
echo "xa_pp_v = $&xa_pp_v"
echo "vdiff_pk_v = $&vdiff_pk_v"
echo "ivdd_ma = $&ivdd_ma"
wrdata ca_cm_tran.txt vocm v(XA) vdif
.endc
.end
