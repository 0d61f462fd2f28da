stab_drv: ICMFB driver loop gain and phase margin, CM injection in the XA/XB sense lines
* What it measures: the loop gain T of the input common-mode feedback loop (drv_ota -> PG/NG ->
*   drv_out -> XA/XB -> drv_ota's CM sense) by a break in the two CM-sense lines between the channel
*   nodes XA/XB and drv_ota's XA/XB pins. Equal series voltage sources in both lines (run 1) and equal
*   current sources into both pin nodes (run 2) inject in common mode; T follows from the two runs by
*   the double-injection formula (Middlebrook's general result, the quantity Tian's probe gives):
*     Tv = -v(return)/v(forward),  Ti = i(into channel side)/i(into pin side),
*     T  = (Tv*Ti - 1)/(Tv + Ti + 2),
*   which needs no impedance ratio at the break. Summed (common-mode) quantities of both lines are used.
*   The Miller capacitors are local to drv_out, so the break leaves them closed.
* Figures (every value printed is judged):
*   pm_deg    phase margin at the first crossing of |T| = 1 (deg), locked row driver_stability (min 45)
*   lg150_db  |T| at 150 kHz (dB), own figure (budget: >= 30 dB)
*   at VDRV = 0.45, 1.65, 2.85 V DC, for code 0 (both panels 280 pF / 1380 ohm) and code 31 (s_a = 31,
*   full load: panel A 388.5 pF behind 995 ohm, the one code 31 balances; panel B 280 pF / 1380 ohm).
*   A failed measurement prints -999. Crossing frequencies are echoed as text beside the figures.
* Operating points: each AC run solves its own from ngspice's initial guess, and at 0.45 V (ss_cold) gmin and
*   source stepping failed from there (the loops' DC gain is high). So every one starts from node sets
*   (benches/ic/nodeset.inc): for each code the state reached from zero with the supply ramped (uic), then
*   at each level the solution reached from the last one by a DC sweep of VDRV.
* Loads: drv_out with both outputs; pir_a and pir_b at code 0 to the pads; panels Rp + Cp; ca with its
*   feedback tied as in the channel (FA = VON, FB = VOP, CMO = CMI); bias from a 10 uA IREF with
*   10 MOhm in parallel; ca's and drv_ota's IB from bias.
* Corner parameters: {vdd} (supply, through 1 ohm).

* supply and reference; ramped from zero for the transient start
VSUP vsup 0 dc {vdd} pwl(0 0 5u {vdd})
RSUP vsup VDD 1
IREF VDD iref 10u
RREF VDD iref 10Meg
XBIAS VDD 0 iref ibdrv ibca ibmd VCM bias

* drive: DC level through 50 ohm
VDRVS vdrvs 0 dc 1.65
RDRV vdrvs vdrv 50

* the ICMFB driver, its CM-sense pins on xas/xbs (break side)
XOTA VDD 0 vdrv xas xbs PG NG ibdrv drv_ota
XOUT VDD 0 PG NG XA XB sa0 sa1 sa2 sa3 sa4 sab0 sab1 sab2 sab3 sab4 0 0 0 0 0 VDD VDD VDD VDD VDD drv_out

* code of output A (3.3 V levels through 1 kOhm, as from ls_up; set in .control): codes 0 and 31 have all
* five bits alike, so one source drives them; output B at code 0
VSA sas 0 dc 0
VSAB sabs 0 dc {vdd}
RSA0 sas sa0 1k
RSA1 sas sa1 1k
RSA2 sas sa2 1k
RSA3 sas sa3 1k
RSA4 sas sa4 1k
RSAB0 sabs sab0 1k
RSAB1 sabs sab1 1k
RSAB2 sabs sab2 1k
RSAB3 sabs sab3 1k
RSAB4 sabs sab4 1k

* the break: series sources (run 1) and injected currents (run 2), both lines alike
VLA xas XA dc 0 ac 0
VLB xbs XB dc 0 ac 0
ILA 0 xas dc 0 ac 0
ILB 0 xbs dc 0 ac 0

* ladders at code 0 (every bypass on)
XPIRA VDD 0 XA PADA 0 0 0 0 VDD VDD VDD VDD pir
XPIRB VDD 0 XB PADB 0 0 0 0 VDD VDD VDD VDD pir
* panels
RPA PADA ELA 1380
CPA ELA 0 280p
RPB PADB ELB 1380
CPB ELB 0 280p

* charge amplifier, feedback tied as in the channel
XCA VDD 0 XA XB VOP VON VCM ibca VON VOP CMO CMO 0 VDD ca

.save XA XB xas xbs vsup i(VLA) i(VLB)

.control
set num_threads=1
* node sets on every node (the code changes only before a start from zero)
set nsfree = ""
let vddv = @VSUP[dc]
set vddval = "$&vddv"
foreach case 0 31
  if $case = 0
    set sa = 0
    set sab = $vddval
    set cpa = 280p
    set rpa = 1380
  else
    set sa = $vddval
    set sab = 0
    set cpa = 388.5p
    set rpa = 995
  end
  * defined start of each code: VDRV 1.65 V, from zero with the supply ramped; by 100 us the servo has settled
  .include ic/zero.inc
  alter VSA dc=$sa
  alter VSAB dc=$sab
  alter CPA $cpa
  alter RPA $rpa
  alter VDRVS dc=1.65
  tran 50n 100u uic
  set prev = 1.65
  foreach vd 1.65 0.45 2.85
    * each level reached from the last solution by a DC sweep of VDRV
    if $vd ne $prev
      let st = ($vd - $prev)/24
      dc VDRVS $prev $vd $&st
    end
    .include ic/nodeset.inc
    alter VSA dc=$sa
    alter VSAB dc=$sab
    alter CPA $cpa
    alter RPA $rpa
    alter VDRVS dc=$vd
    set prev = $vd
    * run 1: voltage injection
    alter @VLA[acmag]=1
    alter @VLB[acmag]=1
    alter @ILA[acmag]=0
    alter @ILB[acmag]=0
    ac dec 25 1k 300meg
    let tv = -(v(XA)+v(XB))/(v(xas)+v(xbs))
    set pv = $curplot
    * run 2: current injection
    alter @VLA[acmag]=0
    alter @VLB[acmag]=0
    alter @ILA[acmag]=1
    alter @ILB[acmag]=1
    ac dec 25 1k 300meg
    let ia = i(VLA)+i(VLB)
    let ti = ia/(2-ia)
    let tv2 = {$pv}.tv
    let t = (tv2*ti-1)/(tv2+ti+2)
    let tmag = mag(t)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    * first crossing of |T| = 1 and |T| at 150 kHz, both interpolated between sweep points
    let pm = -999
    let lg150 = -999
    let fcv = 0
    let n = length(tmag)
    let k = 0
    while k lt n - 1
      if tmag[k] ge 1
        if tmag[k+1] lt 1
          let a = ln(tmag[k])/(ln(tmag[k])-ln(tmag[k+1]))
          let pm = 180 + tph[k] + a*(tph[k+1]-tph[k])
          let fcv = real(frequency[k])*(real(frequency[k+1])/real(frequency[k]))^a
          break
        end
      end
      let k = k + 1
    end
    let fr = real(frequency)
    let k = 1
    while k lt n
      if fr[k] ge 150e3
        let a = ln(150e3/fr[k-1])/ln(fr[k]/fr[k-1])
        let lg150 = tdb[k-1] + a*(tdb[k]-tdb[k-1])
        break
      end
      let k = k + 1
    end
    echo "code $case vdrv $vd : crossing at $&fcv Hz"
    echo "pm_deg = $&pm"
    echo "lg150_db = $&lg150"
  end
end
.endc
.end
