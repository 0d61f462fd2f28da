stab_cmfb: charge-amplifier output common-mode loop gain and phase margin
* What it measures: the CMFB loop of the ca cell, broken between CMO (output of the CMFB amplifier: the
* diode MD2, about 1/gm = 14 kOhm) and CMI (the gates of the CMFB sinks MNS1/2, about 0.25 pF).
* Run 1, Middlebrook's voltage injection: a series source CMO -> CMI, Tv = -v(CMO)/v(CMI). Run 2, a current
* injected into CMI, Ti = i_y/i_x. A gate node alone would make Tv enough if the gate's impedance were far
* above the source side's; here it is not at the crossover (14 kOhm against 32 kOhm at 20 MHz), and Tv
* alone reads 20..40 degrees too much margin. So the figure is the double injection, exact for a loop
* broken at one node: T = (Tv Ti - 1)/(Tv + Ti + 2).
* Locked row cmfb_stability reads pm_deg (deg, min 45) from every case: input CM 1.65, 0.45 and 2.85 V
* (VDRV at that DC level: the ICMFB driver holds the CM of XA, XB on it), ladder code r = 0 and r = 15.
* Own figures: pmv_deg (Tv alone, for the record), cmlg150 (|T| at 150 kHz, as a ratio: the CM loop gain
* that holds the output CM ripple against the 23 uA of feedback-network current).
* Loads as in stab_ca, every block by its next stage as in the channel: on XA, XB the ICMFB driver
* (drv_ota senses their CM, drv_out's drains at drive code 0 on both outputs, gates from 3.3 V levels
* through 1 kOhm as from ls_up), per side the pir ladder and the panel (Rp 1380 ohm, Cp 280 pF to ground,
* +33.6 pF on electrode A through 10 ohm); on VOP, VON the magdet cell (holding: PK_RST, PK_SEL, CMP_CLK low
* through 1 kOhm from 0 V; HA, HB left to their hold capacitors, comp not instantiated); wire-load
* estimates; the differential loop closed as in the channel (FA = VON, FB = VOP). The input CM is set by
* VDRV, a DC source through 50 ohm into drv_ota. Bias: the bias cell from a 10 uA IREF with 10 MOhm across
* it; IB_DRV to drv_ota, IB_CA to ca, IB_MD to magdet.
* Operating points: each AC run solves its own from ngspice's initial guess, and at 0.45 V (tt) gmin and
* source stepping failed from there. So every one starts from node sets (benches/ic/nodeset.inc): for each
* code the state reached from zero with the supply ramped (uic), then at each level the solution reached
* from the last one by a DC sweep of VDRV; an operating point there reads the input CM reached.
* A measure that fails leaves pm_deg = -819 (its start value), which fails the row.
* Measures write to /dev/null so that only the echo lines print figures; the case lines echo the
* crossovers and the input CM reached ((XA + XB)/2 at that operating point) as text.
* Convergence: ngspice option rshunt=1e12 puts 1 TOhm from every node to ground, so that magdet's hold
* nodes (capacitors behind open switches) have a DC path. 1 TOhm against the loops' impedances
* (at most a few MOhm) moves no figure printed here.
* Corner parameters used: {vdd}.
VDD vdd0 0 dc {vdd} pwl(0 0 5u {vdd})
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
* device under test; the differential loop closed (FA = VON, FB = VOP), the CM loop broken at CMO/CMI
XCA VDD VSS XA XB VOP VON VCM IB_CA VON VOP CMO CMI VSS VDD ca
VINJ CMO CMI DC 0 AC 1
IINJ 0 CMI DC 0 AC 0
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
.option rshunt=1e12
.save CMO CMI XA XB VINJ#branch
.control
set num_threads=1
* node sets on every node (the code changes only before a start from zero)
set nsfree = ""
let vdd_v = @VDD[dc]
set vddval = "$&vdd_v"
foreach code 0 15
  if $code = 0
    set rk = 0
    set rkb = $vddval
  else
    set rk = $vddval
    set rkb = 0
  end
  * defined start of each code: VDRV 1.65 V, from zero with the supply ramped; by 100 us the servo has settled
  .include ic/zero.inc
  alter VRK dc = $rk
  alter VRKB dc = $rkb
  alter VDRVS dc = 1.65
  tran 50n 100u uic
  set prev = 1.65
  foreach cm 1.65 0.45 2.85
    * each level reached from the last solution by a DC sweep of VDRV; node sets there
    if $cm ne $prev
      let st = ($cm - $prev)/24
      dc VDRVS $prev $cm $&st
    end
    .include ic/nodeset.inc
    alter VRK dc = $rk
    alter VRKB dc = $rkb
    alter VDRVS dc = $cm
    set prev = $cm
    op
    let xcml = (v(XA) + v(XB))/2
    set xcmv = "$&xcml"
    alter VINJ acmag = 1
    alter IINJ acmag = 0
    ac dec 40 10k 1G
    let tv = -v(CMO)/v(CMI)
    let fcv = 0
    let phcv = -999
    let tvmag = mag(tv)
    let tvph = 180/pi*cph(tv)
    meas ac fcv when tvmag=1 fall=last > /dev/null
    meas ac phcv find tvph at=fcv > /dev/null
    let pmv = 180 + phcv
    echo "pmv_deg = $&pmv"
    echo "case: Tv alone crosses unity at $&fcv Hz"
    set p1 = $curplot
    alter VINJ acmag = 0
    alter IINJ acmag = 1
    ac dec 40 10k 1G
    let iy = -i(VINJ)
    let ix = 1 - iy
    let ti = iy/ix
    let tl = ({$p1}.tv*ti - 1)/({$p1}.tv + ti + 2)
    let tmag = mag(tl)
    let tph = 180/pi*cph(tl)
    let fc = 0
    let phc = -999
    let cmlg150 = 0
    meas ac fc when tmag=1 fall=last > /dev/null
    meas ac phc find tph at=fc > /dev/null
    meas ac cmlg150 find tmag at=150k > /dev/null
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
    echo "cmlg150 = $&cmlg150"
    echo "case: code $code, VDRV $cm V, input CM $xcmv V, crossover $&fc Hz"
  end
end
.endc
.end
