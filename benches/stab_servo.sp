stab_servo: the charge amplifier's differential DC servo: loop gain, phase margin, effect at 150 kHz, range, settling
* What it measures, on the ca instantiated as its two parts (ca_amp, ca_servo, as inside ca) with the
* servo's loop broken at its integrator node (SO, the integrating capacitor's node, drives SI, the gates of
* its output pair, through VINJ):
*   pm_deg    phase margin of the servo loop by Tian's double injection at the break, as stab_ca and
*             stab_cmfb do: run 1 the series source VINJ (SO -> SI), Tv = -v(SO)/v(SI); run 2 a current into
*             SI, Ti = i_y/i_x; T = (Tv Ti - 1)/(Tv + Ti + 2). Own row servo_stability (min 45 deg), input
*             CM 0.45, 1.65, 2.85 V (VDRV at that DC level: the ICMFB driver holds the CM of XA, XB on it).
*   lg_dc     |T| at 0.1 Hz, the servo's DC loop gain (own row servo_dc_gain, min 6; architecture, DC path of
*             the driver's differential current).
*   z150_pct  the servo's change of the CA's transimpedance at 150 kHz, 100 |1/(1 + T) - 1| in % (own row
*             servo_z150, max 2 %). The servo has no path of its own from the input to VOP - VON: with its
*             loop killed the transfer is the CA's alone, with it closed that over (1 + T). A scratch run that
*             AC-grounded SI by 1 F instead read the same ratio from a pad current to VOP - VON (1.0108 against
*             1.0110 from T, tt).
*   range_ua  the servo's output current against a bench differential DC load of 10 uA (IDIF, from XA to XB
*             outside the blocks), both ways, walked from 0 in 2.5 uA steps: the smaller of the two, in uA
*             (own row servo_range, min 8 uA; the worst first-cut sample left 4 uA). It reads 10 while the
*             servo takes the whole load; res_mv, the CA's differential output DC left at +-10 uA, shows
*             that it did (without the servo 10 uA would be 4 V). The output devices see their swing's
*             extremes as DC here (XA, XB at 0.45 and 2.85 V).
*   settle_us power-up with a 4 uA differential load (IDIF; 1.6 V of CA output DC without the servo, the worst
*             first-cut sample): supplies ramped from zero in 5 us (uic), VDRV at 1.65 V; the time after
*             which |VOP - VON| stays under 20 mV, in us (own row servo_settle, max 150 us). vd_pk_v is
*             the largest differential DC on the way.
*   fc_khz    the servo loop's unity crossing, in kHz (own figure).
* Loads, every block by its next stage as in the channel: on XA, XB the ICMFB driver (drv_ota senses their
* CM, drv_out's drains at drive code 0 on both outputs, gates from 3.3 V levels through 1 kOhm as from
* ls_up), per side the pir ladder at code 0 and the panel (Rp 1380 ohm to the electrode, Cp 280 pF to
* ground; +33.6 pF on electrode A through a 10 ohm switch); on VOP, VON the magdet cell (holding: PK_RST,
* PK_SEL, CMP_CLK low through 1 kOhm from 0 V; HA, HB left to their hold capacitors, comp not instantiated); the
* channel's wire-load estimates; the CA's main loop and CMFB closed as in the channel. Bias: the bias cell
* from a 10 uA IREF with 10 MOhm across it; IB_DRV to drv_ota, IB_CA to ca, IB_MD to magdet. The servo's
* outputs reach XA, XB through 0 V sources (VMA, VMB) that read its current.
* Each AC run and the first point of each DC sweep solve their operating point from scratch (ngspice).
* A measure that fails leaves its start value (pm_deg -819, lg_dc 0, z150_pct 100, settle_us 1e6), which
* fails its row. Measures write to /dev/null so that only the echo lines print figures.
* ngspice option rshunt=1e11 (set in .control) puts 100 GOhm from every node to ground (magdet's hold nodes,
* capacitors behind open switches); with drv_out's extracted netlist 1 TOhm left the cold operating point at
* tt, VDRV 0.45 V to a transient fallback that railed the CA (doc/failures.md). Against the loop's
* impedances (the integrator node's, about 0.4 GOhm, the highest) it moves lg_dc by -2.1 % (307.5 against
* 314.1 with 1 TOhm at VDRV 1.65 V, tt) and no other figure by more than 0.1 % (range_ua, pm_deg, settle_us
* read there: 9.9145 against 9.9155 uA, 80.80 deg both, 88.02 against 88.03 us; `signoff sim
* signoff/kumselfcapcal.toml stab_servo --corner tt`, against the CI run of commit 3cbe792).
* Corner parameters used: {vdd}.
VDD vdd0 0 DC {vdd} PWL(0 0 5u {vdd})
RVDD vdd0 VDD 0.5
VSS VSS 0 0
* bias: 10 uA reference into IREF; every output to the block that uses it
IREF VDD IREF 10u
RREF VDD IREF 10Meg
XBIAS VDD VSS IREF IB_DRV IB_CA IB_MD VCM bias
* drive: VDRV at a DC level through 50 ohm (set in .control)
VDRVS vdrvs 0 DC 1.65
RDRV vdrvs VDRV 50
* ICMFB driver: drv_ota holds the CM of XA, XB on VDRV through drv_out; drive code 0 on both outputs
XOTA VDD VSS VDRV XA XB PG NG IB_DRV drv_ota
XOUT VDD VSS PG NG XA XB SLO SLO SLO SLO SLO SHI SHI SHI SHI SHI SLO SLO SLO SLO SLO SHI SHI SHI SHI SHI
+ drv_out
VSHI shis 0 DC {vdd} PWL(0 0 5u {vdd})
RSHI shis SHI 1k
RSLO SLO VSS 1k
* device under test: the ca's amplifier with its loops closed as in the channel, and its DC servo with the
* loop broken at the integrator node (VINJ, IINJ); the servo's outputs through the meters VMA, VMB
XAMP VDD VSS XA XB VOP VON VCM IB_CA VON VOP CMC CMC NC PC ca_amp
XSRV VDD VSS XAS XBS VOP VON IB_CA NC PC SO SI VSS VDD ca_servo
VMA XA XAS DC 0
VMB XB XBS DC 0
VINJ SO SI DC 0 AC 1
IINJ 0 SI DC 0 AC 0
* bench differential DC load: a current from XA to XB outside the blocks (set in .control)
IDIF XB XA DC 0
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
option rshunt=1e11
save SO SI VOP VON XA XB VINJ#branch VMA#branch VMB#branch
foreach cm 1.65 0.45 2.85
  alter VDRVS dc = $cm
  alter IDIF dc = 0
  * loop gain by double injection
  alter VINJ acmag = 1
  alter IINJ acmag = 0
  ac dec 10 0.1 100Meg
  let tv = -v(SO)/v(SI)
  set p1 = $curplot
  alter VINJ acmag = 0
  alter IINJ acmag = 1
  ac dec 10 0.1 100Meg
  let iy = -i(VINJ)
  let ix = 1 - iy
  let ti = iy/ix
  let tl = ({$p1}.tv*ti - 1)/({$p1}.tv + ti + 2)
  let tmag = mag(tl)
  let tph = 180/pi*cph(tl)
  let zr = mag(1/(1 + tl))
  let fc = 0
  let phc = -999
  let lg_dc = 0
  let zc = 2
  meas ac fc when tmag=1 fall=last > /dev/null
  meas ac phc find tph at=fc > /dev/null
  meas ac lg_dc find tmag at=0.1 > /dev/null
  meas ac zc find zr at=150k > /dev/null
  let pm = 180 + phc
  * cph unwraps from the sweep's first point: the margin is read modulo 360 degrees, in (-180, 180]
  if phc gt -998
    while pm gt 180
      let pm = pm - 360
    end
    while pm le -180
      let pm = pm + 360
    end
  end
  let z150_pct = 100*abs(zc - 1)
  let fc_khz = fc/1000
  echo "pm_deg = $&pm"
  echo "lg_dc = $&lg_dc"
  echo "z150_pct = $&z150_pct"
  echo "fc_khz = $&fc_khz"
  alter IINJ acmag = 0
  alter VINJ acmag = 1
  * range: a differential DC load walked from 0 to +10 uA, then from 0 to -10 uA
  dc IDIF 0 10u 2.5u
  let isrv = (i(VMB) - i(VMA))/2
  let vd = v(VOP) - v(VON)
  let xcm = (v(XA) + v(XB))/2
  let ipos = abs(isrv[4])
  let vpos = abs(vd[4])
  let xcm0 = xcm[0]
  set ipos = "$&ipos"
  set vpos = "$&vpos"
  set xcm0 = "$&xcm0"
  dc IDIF 0 -10u -2.5u
  let isrv = (i(VMB) - i(VMA))/2
  let vd = v(VOP) - v(VON)
  let ineg = abs(isrv[4])
  let vneg = abs(vd[4])
  let ip = $ipos
  let vp = $vpos
  let range_ua = 1e6*ineg
  if ip lt ineg
    let range_ua = 1e6*ip
  end
  let res_mv = 1e3*vneg
  if vp gt vneg
    let res_mv = 1e3*vp
  end
  echo "range_ua = $&range_ua"
  echo "res_mv = $&res_mv"
  echo "case: VDRV $cm V, input CM $xcm0 V; +10 uA: $ipos A taken, $vpos V left; -10 uA: $&ineg A, $&vneg V"
end
* settling from power-up against a 4 uA differential load
alter VDRVS dc = 1.65
alter IDIF dc = 4u
tran 0.5u 300u 0 2u uic
let vd = v(VOP) - v(VON)
let vda = abs(vd)
let tset = 1
let vd_pk_v = 0
let vd_end = 1
meas tran tset when vda=0.02 fall=last > /dev/null
meas tran vd_pk_v max vda > /dev/null
meas tran vd_end find vda at=300u > /dev/null
let settle_us = tset*1e6
* a servo that never settles must fail: the last fall below 20 mV counts only if the output ends there
if vd_end ge 0.02
  let settle_us = 1e6
  echo "Error: |VOP - VON| = $&vd_end V at 300 us, not settled"
end
let vd_end_mv = vd_end*1e3
echo "settle_us = $&settle_us"
echo "vd_end_mv = $&vd_end_mv"
echo "vd_pk_v = $&vd_pk_v"
.endc
.end
