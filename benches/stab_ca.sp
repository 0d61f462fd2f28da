stab_ca: charge-amplifier differential loop gain and phase margin with the panel attached
* What it measures: the differential loop gain of the ca cell at its feedback break FA/FB (FA is driven
* by VON, FB by VOP in the channel) by Tian's method with differential injection: run 1 a series voltage
* source in each leg (+1/2 and -1/2), run 2 a current into each far end (+1/2 and -1/2); differential
* quantities give Tv = -v(VON-VOP)/v(FA-FB), Ti = i_y/i_x, T = (Tv Ti - 1)/(Tv + Ti + 2).
* Locked row ca_stability reads pm_deg (deg, min 45) from every case printed here: ladder code r = 0 and
* r = 15, input CM 1.65 V, and the same at input CM 0.45 V and 2.85 V (VDRV at that DC level: the ICMFB
* driver holds the CM of XA, XB on it).
* Own figure lg150: |T| at 150 kHz as a ratio (the model's finite loop gain), one a case.
* Loads, every block by its next stage as in the channel: on XA, XB the ICMFB driver (drv_ota senses
* their CM, drv_out's drains at drive code 0 on both outputs, gates from 3.3 V levels through 1 kOhm as
* from ls_up), per side the pir ladder (code r set by its gates) and the panel (Rp 1380 ohm to the
* electrode, Cp 280 pF to ground; +33.6 pF of mismatch on electrode A through a 10 ohm switch); on VOP,
* VON the magdet cell (holding: PK_RST, PK_SEL, CMP_CLK low through 1 kOhm from 0 V; its HA, HB hold capacitors
* left to themselves, comp not instantiated); the channel's wire-load estimates. The input CM is set by
* VDRV, a DC source through 50 ohm into drv_ota; a DC sweep walks it from 1.65 V to each level (at 1.65 V
* an operating point) and reads the input CM reached, but each AC run solves its own operating point from
* scratch (ngspice starts every AC analysis from its initial junction guess); here all of them converged
* without the transient fallback at every corner (signoff sim, tt, ss_cold, ff_hot). Bias: the bias cell from
* a 10 uA IREF with 10 MOhm across it; IB_DRV to drv_ota, IB_CA to ca, IB_MD to magdet.
* The ca is instantiated as its two parts (ca_amp, ca_servo), as inside ca, so that the DC servo's
* integrator node SV can be frozen for AC by a 1 uF bench capacitor (open at DC: the operating point
* is the channel's). The servo is a second feedback path from VOP, VON to XA, XB; left live, a break at
* FA/FB alone reads the main loop's return ratio with the servo's loop closed around the open amplifier,
* (1 + T_FA) = (1 + T_all)/(1 + T_servo, FA open), and T_servo with the amplifier open sits near -180 deg
* at 150 kHz: lg150 read 6.00 live against 5.62 frozen (ff_hot, input CM 0.45 V, r = 0; scratch runs).
* Frozen, T_FA is the main loop's own, within the servo's share of the feedback at 150 kHz (about 1 %,
* benches/stab_servo.sp); the servo's loop is shown stable in that bench.
* A measure that fails leaves pm_deg = -819 (its start value), which fails the row.
* Measures write to /dev/null so that only the echo lines print figures; the case lines echo the
* crossover and the input CM reached ((XA + XB)/2 at the walk's last point) as text.
* Convergence: ngspice option rshunt=1e11 (set in .control) puts 100 GOhm from every node to ground, so that
* magdet's hold nodes (capacitors behind open switches) have a DC path; without it the cold operating
* point fell back to a transient one that failed at some levels. With drv_out's extracted netlist 1 TOhm
* was not enough at tt, VDRV 0.45 V: the AC's own operating point fell back to a transient one, which left
* the CA railed (the servo's 1 uF freeze does not settle in it) and the measures empty (doc/failures.md).
* 100 GOhm against the loops' impedances (at most a few MOhm) moves no figure printed here.
* Corner parameters used: {vdd}.
VDD vdd0 0 {vdd}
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
VSHI shis 0 {vdd}
RSHI shis SHI 1k
RSLO SLO VSS 1k
* device under test; the CM loop closed (CMO = CMI), the differential loop broken at FA/FB
XAMP VDD VSS XA XB VOP VON VCM IB_CA FA FB CMC CMC NC PC ca_amp
* the ca's DC servo, as inside ca; its integrator node SV frozen for AC by 1 uF (open at DC)
XSRV VDD VSS XA XB VOP VON IB_CA NC PC SV SV VSS VDD ca_servo
CFRZ SV VSS 1u
VIA VON FA DC 0 AC 0.5
VIB VOP FB DC 0 AC 0.5 180
IIA 0 FA DC 0 AC 0
IIB 0 FB DC 0 AC 0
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
* ladders; code r from the gate levels (10 kOhm from the rails, as the level shifters drive them)
XPIRA VDD VSS XA PAD_A RK0 RK1 RK2 RK3 RKB0 RKB1 RKB2 RKB3 pir
XPIRB VDD VSS XB PAD_B RK0 RK1 RK2 RK3 RKB0 RKB1 RKB2 RKB3 pir
VRK  RKV  0 0
VRKB RKBV 0 {vdd}
RK0 RKV RK0 10k
RK1 RKV RK1 10k
RK2 RKV RK2 10k
RK3 RKV RK3 10k
RKB0 RKBV RKB0 10k
RKB1 RKBV RKB1 10k
RKB2 RKBV RKB2 10k
RKB3 RKBV RKB3 10k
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
save FA FB VON VOP XA XB VIA#branch VIB#branch
op
let vdd_v = @VDD[dc]
set vddval = "$&vdd_v"
foreach code 0 15
  if $code = 0
    alter VRK dc = 0
    alter VRKB dc = $vddval
  else
    alter VRK dc = $vddval
    alter VRKB dc = 0
  end
  foreach cm 1.65 0.45 2.85
    * walk VDRV from 1.65 V to the level by a DC sweep (at 1.65 V an operating point); the input CM
    * reached is its last point
    set xcmv = "(the walk stopped: not read)"
    alter VDRVS dc = $cm
    if $cm = 1.65
      op
      let xcml = (v(XA) + v(XB))/2
    else
      let st = ($cm - 1.65)/24
      dc VDRVS 1.65 $cm $&st
      let xcm = (v(XA) + v(XB))/2
      let nx = length(xcm) - 1
      let xcml = xcm[nx]
    end
    set xcmv = "$&xcml"
    * defined start of the AC runs: the deck again with the level's node voltages as node sets
    set nsfree = ""
    .include ic/nodeset.inc
    option rshunt=1e11
    save FA FB VON VOP XA XB VIA#branch VIB#branch
    if $code = 0
      alter VRK dc = 0
      alter VRKB dc = $vddval
    else
      alter VRK dc = $vddval
      alter VRKB dc = 0
    end
    alter VDRVS dc = $cm
    alter VIA acmag = 0.5
    alter VIB acmag = 0.5
    alter IIA acmag = 0
    alter IIB acmag = 0
    ac dec 40 10k 1G
    let vx1 = v(FA) - v(FB)
    let vy1 = v(VON) - v(VOP)
    set p1 = $curplot
    alter VIA acmag = 0
    alter VIB acmag = 0
    alter IIA acmag = 0.5
    alter IIB acmag = 0.5
    alter @IIB[acphase] = 180
    ac dec 40 10k 1G
    let tv = -{$p1}.vy1/{$p1}.vx1
    let iy = -(i(VIA) - i(VIB))
    let ix = 1 - iy
    let ti = iy/ix
    let tl = (tv*ti - 1)/(tv + ti + 2)
    let tmag = mag(tl)
    let tph = 180/pi*cph(tl)
    let fc = 0
    let phc = -999
    let lg150 = 0
    meas ac fc when tmag=1 fall=last > /dev/null
    meas ac phc find tph at=fc > /dev/null
    meas ac lg150 find tmag at=150k > /dev/null
    let pm = 180 + phc
    * cph unwraps from the sweep's first point, which the DC servo's low-frequency pole and zero can put a
    * turn away: the margin is read modulo 360 degrees, in (-180, 180] (a failed measure stays at -819)
    if phc gt -998
      while pm gt 180
        let pm = pm - 360
      end
      while pm le -180
        let pm = pm + 360
      end
    end
    echo "pm_deg = $&pm"
    echo "lg150 = $&lg150"
    echo "case: code $code, VDRV $cm V, input CM $xcmv V, crossover $&fc Hz"
    alter @IIB[acphase] = 0
  end
end
.endc
.end
