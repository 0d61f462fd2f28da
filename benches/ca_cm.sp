ca_cm: charge-amplifier output common-mode ripple over the full input swing, and gm over input CM
* What it measures (own figures; evidence for the design review's R3 and the folding sources that track
* the steered tails), on one ca instance closed as in the channel (FA = VON, FB = VOP, CMO = CMI) with its
* real neighbours. Three transient runs, each from zero with the supplies ramped up in 5 us (uic): no
* operating point is solved anywhere in this bench (review finding R29, below).
*   gm_min_ms     runs 1 and 2: VDRV held at 0.45 V to 20 us, ramped to 2.85 V at 212 us (12.5 mV/us; the
*                 driver makes the input CM follow it) and held to 222 us. A 250 kHz tone of +-100 mV is
*                 injected differentially, in run 1 at the far ends of the feedback networks (VIA, VIB),
*                 in run 2 at the ca's output pins (VMOP, VMON). Over 26 windows of two tone periods
*                 (8 us: one at 0.45 V, 24 on the ramp, one at 2.85 V) the tone's phasor is taken of
*                 i = I_VOP - I_VON (currents out of the output pins), vi = V_XA - V_XB and vo = V_VOP - V_VON
*                 at the pins; since the loop stays closed and the ca's output conductance must be taken
*                 out, gm = Re (i1 vo2 - i2 vo1)/(vi1 vo2 - vi2 vo1) from i = gm vi + go vo in both runs.
*                 The figure is the smallest per-side gm over the windows, in mS (row ca_gm). A window on
*                 the ramp spans 100 mV of input CM, as the 0.1 V steps of the earlier AC sweep did. Checked
*                 against 1 kHz AC runs of the same deck at tt (input CM 0.45, 1.45, 2.85 V): within 1.6 %
*                 with a 250 kHz tone (scratch runs, schematic).
*   cm_ripple_mv  run 3: VDRV = 1.65 V + 1.2 V sin(2 pi 150 kHz (t - 5 us)) through 50 ohm into the ICMFB
*                 driver, so that XA and XB ride together 0.45..2.85 V (2.4 Vpp) on the driver's drains
*                 through the panels; the 12 % mismatch on electrode A at codes 0 gives the differential
*                 signal (the uncalibrated case the calibration starts from); (max - min)/2 of (VOP + VON)/2
*                 over the last two whole periods (31.667..45 us, after four periods of settling), in mV.
* Also printed as own figures (run 3): xa_pp_v (the XA swing reached, peak to peak), vdiff_pk_v
* (differential output peak) and ivdd_ma (mean VDD current of the ca instance, the bias cell and its
* 10 uA reference, through the 0 V source VMET, in mA). The case line echoes, as text, the input CM of the
* smallest gm, and gm at both ends with the input CM reached there ((XA + XB)/2 over the window).
* Loads, every block by its next stage as in the channel: on XA, XB the ICMFB driver (drv_ota senses
* their CM, drv_out's drains at drive code 0 on both outputs, gates from 3.3 V levels through 1 kOhm as
* from ls_up), per side the pir ladder at code 0 and the panel (Rp 1380 ohm to the electrode, Cp 280 pF
* to ground; +33.6 pF on electrode A through a 10 ohm switch); on VOP, VON the magdet cell (holding:
* PK_RST, PK_SEL, CMP_CLK low through 1 kOhm from 0 V; its HA, HB hold capacitors left to themselves, comp not
* instantiated); the channel's wire-load estimates. Bias: the bias cell from a 10 uA IREF with 10 MOhm
* across it; IB_DRV to drv_ota, IB_CA to ca, IB_MD to magdet.
* Start (review finding R29): this bench took 1 kHz AC runs at 25 levels of VDRV, and ngspice solves each
* AC run's operating point from scratch; with the driver and the ca together, 4 of the 25 at tt (5 at
* ss_cold even with reltol 1e-3) failed gmin and source stepping and fell back to a transient operating point,
* which runs the drive source at its t = 0 value (1.65 V, not the level) for 10 us only (scratch runs;
* neither tighter iteration limits, nodesets, a larger rshunt or gmin, nor reltol 1e-3 cleared it at
* every corner). Runs from zero with ramped supplies, as the calib and power benches start, have a
* defined start at every corner; the gm then comes from the tones above.
* A measure that fails leaves its start value: a 1000 mV ripple, and so on; signoff voids the run.
* Measures write to /dev/null so that only the echo lines print figures.
* ngspice option rshunt=1e12 (set in .control) puts 1 TOhm from every node to ground (magdet's hold
* nodes, capacitors behind open switches); against the loops' impedances (at most a few MOhm) it moves
* no figure printed here.
* Corner parameters used: {vdd}.
VDD vdd0 0 DC {vdd} PWL(0 0 5u {vdd})
RVDD vdd0 VDD 0.5
VSS VSS 0 0
* metered supply of the ca, the bias cell and the reference (ivdd_ma)
VMET VDD VDDM DC 0
IREF VDDM IREF 10u
RREF VDDM IREF 10Meg
XBIAS VDDM VSS IREF IB_DRV IB_CA IB_MD VCM bias
* drive: VDRV through 50 ohm, the sum of a ramp (runs 1, 2) and a sine (run 3), each set in .control
VDRVS vdrvs vdrvt PWL(0 0.45 20u 0.45 212u 2.85 222u 2.85)
VDRVT vdrvt 0 SIN(0 0 150k 5u 0 0)
RDRV vdrvs VDRV 50
* ICMFB driver: drv_ota holds the CM of XA, XB on VDRV through drv_out; drive code 0 on both outputs
XOTA VDD VSS VDRV XA XB PG NG IB_DRV drv_ota
XOUT VDD VSS PG NG XA XB SLO SLO SLO SLO SLO SHI SHI SHI SHI SHI SLO SLO SLO SLO SLO SHI SHI SHI SHI SHI
+ drv_out
VSHI shis 0 {vdd}
RSHI shis SHI 1k
RSLO SLO VSS 1k
* charge amplifier, closed as in the channel; 0 V sources at its output pins (VMOP, VMON: output
* currents) and in the feedback far ends (VIA, VIB); all four set only for the gm sweeps
XCA VDDM VSS XA XB VOPI VONI VCM IB_CA FA FB CMC CMC VSS VDDM ca
VMOP VOPI VOP SIN(0 0 250k 0 0 0)
VMON VONI VON SIN(0 0 250k 0 0 0)
VIA VON FA SIN(0 0 250k 0 0 0)
VIB VOP FB SIN(0 0 250k 0 0 0)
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
* ---- gm over the input CM: runs 1 (tone at the far ends VIA, VIB) and 2 (tone at the output pins VMOP,
* VMON), each from zero with the supplies ramped; 26 windows of two tone periods (8 us): k = 0 at 0.45 V
* (12..20 us), k = 1..24 on the ramp (20 + 8 (k - 1) us on), k = 25 at 2.85 V (214..222 us)
foreach run 1 2
  if $run = 1
    alter @VIA[sin] = [ 0 0.1 250k 0 0 0 ]
    alter @VIB[sin] = [ 0 -0.1 250k 0 0 0 ]
    alter @VMOP[sin] = [ 0 0 250k 0 0 0 ]
    alter @VMON[sin] = [ 0 0 250k 0 0 0 ]
  else
    alter @VIA[sin] = [ 0 0 250k 0 0 0 ]
    alter @VIB[sin] = [ 0 0 250k 0 0 0 ]
    alter @VMOP[sin] = [ 0 0.1 250k 0 0 0 ]
    alter @VMON[sin] = [ 0 -0.1 250k 0 0 0 ]
  end
  tran 50n 222u 0 50n uic
  let ii = i(VMOP) - i(VMON)
  let vi = v(XA) - v(XB)
  let vo = v(VOPI) - v(VONI)
  let vcmi = (v(XA) + v(XB))/2
  let wc = cos(2*pi*250e3*time)
  let ws = sin(2*pi*250e3*time)
  let iic = ii*wc
  let iis = ii*ws
  let vic = vi*wc
  let vis = vi*ws
  let voc = vo*wc
  let vos = vo*ws
  let ire = vector(26)
  let iim = vector(26)
  let vire = vector(26)
  let viim = vector(26)
  let vore = vector(26)
  let voim = vector(26)
  let cmw = vector(26)
  let k = 0
  while k < 26
    let ta = 20e-6 + 8e-6*(k - 1)
    if k eq 0
      let ta = 12e-6
    end
    if k eq 25
      let ta = 214e-6
    end
    let tb = ta + 8e-6
    let ma = 0
    let mb = 0
    let mc = 0
    let md = 0
    let me = 0
    let mf = 0
    let mg = 0
    meas tran ma avg iic from=$&ta to=$&tb > /dev/null
    meas tran mb avg iis from=$&ta to=$&tb > /dev/null
    meas tran mc avg vic from=$&ta to=$&tb > /dev/null
    meas tran md avg vis from=$&ta to=$&tb > /dev/null
    meas tran me avg voc from=$&ta to=$&tb > /dev/null
    meas tran mf avg vos from=$&ta to=$&tb > /dev/null
    meas tran mg avg vcmi from=$&ta to=$&tb > /dev/null
    let ire[k] = ma
    let iim[k] = mb
    let vire[k] = mc
    let viim[k] = md
    let vore[k] = me
    let voim[k] = mf
    let cmw[k] = mg
    let k = k + 1
  end
  set p$run = $curplot
end
let i1 = {$p1}.ire - j({$p1}.iim)
let vi1 = {$p1}.vire - j({$p1}.viim)
let vo1 = {$p1}.vore - j({$p1}.voim)
let i2 = {$p2}.ire - j({$p2}.iim)
let vi2 = {$p2}.vire - j({$p2}.viim)
let vo2 = {$p2}.vore - j({$p2}.voim)
let gmv = real(1000*(i1*vo2 - i2*vo1)/(vi1*vo2 - vi2*vo1))
let cmv = {$p1}.cmw
let gm_min_ms = vecmin(gmv)
let k = 0
let kmin = 0
while k < 26
  if gmv[k] eq gm_min_ms
    let kmin = k
  end
  let k = k + 1
end
let cmmin = cmv[kmin]
let gm0 = gmv[0]
let gm25 = gmv[25]
let cm0 = cmv[0]
let cm25 = cmv[25]
echo "gm_min_ms = $&gm_min_ms"
echo "case: gm smallest at input CM $&cmmin V; at input CM $&cm0 V $&gm0 mS, at $&cm25 V $&gm25 mS"
* ---- run 3: output CM ripple, from zero with the supplies ramped, tones off, the 150 kHz sine from 5 us
alter @VIA[sin] = [ 0 0 250k 0 0 0 ]
alter @VIB[sin] = [ 0 0 250k 0 0 0 ]
alter @VMOP[sin] = [ 0 0 250k 0 0 0 ]
alter @VMON[sin] = [ 0 0 250k 0 0 0 ]
alter @VDRVS[pwl] = [ 0 1.65 1 1.65 ]
alter @VDRVT[sin] = [ 0 1.2 150k 5u 0 0 ]
tran 20n 45u 0 20n uic
let vocm = (v(VOP) + v(VON))/2
let vdif = v(VOP) - v(VON)
let cmmax = 1
let cmmin = -1
let xamax = 0
let xamin = 0
let dmax = 1e3
let dmin = -1e3
let ivdd = 1
meas tran cmmax max vocm from=31.667u to=45u > /dev/null
meas tran cmmin min vocm from=31.667u to=45u > /dev/null
meas tran xamax max v(XA) from=31.667u to=45u > /dev/null
meas tran xamin min v(XA) from=31.667u to=45u > /dev/null
meas tran dmax max vdif from=31.667u to=45u > /dev/null
meas tran dmin min vdif from=31.667u to=45u > /dev/null
meas tran ivdd avg i(VMET) from=31.667u to=45u > /dev/null
let cm_ripple_mv = (cmmax - cmmin)/2*1000
let xa_pp_v = xamax - xamin
let vdiff_pk_v = (dmax - dmin)/2
let ivdd_ma = ivdd*1000
echo "cm_ripple_mv = $&cm_ripple_mv"
echo "xa_pp_v = $&xa_pp_v"
echo "vdiff_pk_v = $&vdiff_pk_v"
echo "ivdd_ma = $&ivdd_ma"
.endc
.end
