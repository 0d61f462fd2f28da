drv_step: strength step of the segmented output stage, per code and output, from 150 kHz output currents
* What it measures: each code step of an output's strength, in % of its 80-unit base. drv_out is driven by
*   drv_ota as in the channel (closed ICMFB loop) and loaded as in the channel; zero-volt sources VIXA and
*   VIXB sit in series with XA and XB between drv_out and all its loads. For each output, every code
*   s = 0..31 with the other output at code 0: an operating point and an AC run at 150 kHz on it (AC
*   source on the drive input VDRV). The output's strength at code s is the ratio of its 150 kHz current
*   to the other output's (at code 0), which removes the common gate drive:
*     r_A(s) = |i(VIXA)| / |i(VIXB)|   (B at code 0),   r_B(s) = |i(VIXB)| / |i(VIXA)|   (A at code 0)
*     step_pct(s) = 100 * (r(s+1) - r(s)) / r(0),  s = 0..30   (ideal: 1 unit of 80, 1.25 %)
*   at VDRV DC = 0.45, 1.65 and 2.85 V, both outputs: 186 steps from 189 AC runs (both outputs at code 0
*   is one circuit: r_B(0) = 1 / r_A(0)). One transient: the start.
* Figures (every value printed is judged):
*   step_pct      each of the 186 steps (%), locked row strength_step (0.625..1.875 % at every corner)
*   min_step_pct  the smallest of them (%), printed once, own row strength_monotonic (min 0, over
*                 fixed-seed mismatch samples at tt: monotonic steps)
*   The output, code and VDRV of each step are echoed on a text line before it ("# A s=15 vdrv=1.65").
* Failures: an aborted analysis voids the run; so does an Error line, which the deck prints when an
*   operating point does not hold the outputs' common mode on VDRV within 50 mV, when the common mode at
*   150 kHz is off VDRV's by more than 10 % (the loop gain there is about 33 dB), or when an output
*   current is missing. Option keepopinfo keeps each AC run's operating point for that check.
* Operating points: each AC run solves its own, from node sets (benches/ic/nodeset.inc) written at its
*   level with both outputs at code 0: the state reached from zero with the supply ramped (uic), walked to
*   each level by a DC sweep of VDRV. From them Newton's method converges at every code without gmin
*   stepping, which each cold start took. Option rshunt=1e10 puts 10 GOhm from every node to ground (cold
*   starts at VDRV 0.45 V, output A at codes 7 and up, failed gmin and source stepping without it). At
*   150 kHz no node of the bench is above about 1 MOhm (1 pF), so 10 GOhm moves r by about 1e-6 (0.0001 %
*   of the base) against 1 TOhm; 1 GOhm moved it by 1e-5.
* Loads, as in the channel (those that set each output's 150 kHz current and the outputs' common node):
*   pir_a and pir_b at code 0 (every bypass on) to the pads; panels 280 pF behind 1380 ohm each, both
*   outputs alike, so that the ratio is the stage's alone; ca with its feedback tied as in the channel
*   (FA = VON, FB = VOP, CMO = CMI), which holds XA - XB near zero as the channel does, so both outputs
*   work at the same drain voltage; drv_ota's CM sense on XA and XB; bias from a 10 uA IREF with 10 MOhm
*   in parallel; ca's and drv_ota's IB from bias. Code bits through 1 kOhm from DC sources (3.3 V levels
*   as from ls_up; SAk and SABk complementary), set by alter.
* Corner parameters: {vdd} (supply, through 1 ohm, and the code bits' high level).

* the loads and the first stage, from their schematics (the fixture of this bench; drv_out alone is the
* configuration's cell, simulated from its extracted layout)
.include ../spice/bias.spice
.include ../spice/drv_ota.spice
.include ../spice/pir.spice
.include ../spice/ca.spice

* supply and reference
VSUP vsup 0 dc {vdd} pwl(0 0 5u {vdd})
RSUP vsup VDD 1
IREF VDD iref 10u
RREF VDD iref 10Meg
XBIAS VDD 0 iref ibdrv ibca ibmd VCM bias

* drive: DC level through 50 ohm, the 150 kHz AC source on it
VDRVS vdrvs 0 dc 1.65 ac 1
RDRV vdrvs vdrv 50

* the ICMFB driver and the output stage; the outputs' currents through VIXA, VIXB to the loads
XOTA VDD 0 vdrv XA XB PG NG ibdrv drv_ota
XOUT VDD 0 PG NG xao xbo sa0 sa1 sa2 sa3 sa4 sab0 sab1 sab2 sab3 sab4
+ sb0 sb1 sb2 sb3 sb4 sbb0 sbb1 sbb2 sbb3 sbb4 drv_out
VIXA xao XA dc 0
VIXB xbo XB dc 0

* codes (3.3 V levels through 1 kOhm, as from ls_up; set by alter): VPAk drives SAk, VNAk its
* complement SABk; VPBk and VNBk the same for B. Both outputs start at code 0.
VPA0 pa0 0 dc 0
VPA1 pa1 0 dc 0
VPA2 pa2 0 dc 0
VPA3 pa3 0 dc 0
VPA4 pa4 0 dc 0
VNA0 na0 0 dc {vdd}
VNA1 na1 0 dc {vdd}
VNA2 na2 0 dc {vdd}
VNA3 na3 0 dc {vdd}
VNA4 na4 0 dc {vdd}
VPB0 pb0 0 dc 0
VPB1 pb1 0 dc 0
VPB2 pb2 0 dc 0
VPB3 pb3 0 dc 0
VPB4 pb4 0 dc 0
VNB0 nb0 0 dc {vdd}
VNB1 nb1 0 dc {vdd}
VNB2 nb2 0 dc {vdd}
VNB3 nb3 0 dc {vdd}
VNB4 nb4 0 dc {vdd}
RPA0 pa0 sa0 1k
RPA1 pa1 sa1 1k
RPA2 pa2 sa2 1k
RPA3 pa3 sa3 1k
RPA4 pa4 sa4 1k
RNA0 na0 sab0 1k
RNA1 na1 sab1 1k
RNA2 na2 sab2 1k
RNA3 na3 sab3 1k
RNA4 na4 sab4 1k
RPB0 pb0 sb0 1k
RPB1 pb1 sb1 1k
RPB2 pb2 sb2 1k
RPB3 pb3 sb3 1k
RPB4 pb4 sb4 1k
RNB0 nb0 sbb0 1k
RNB1 nb1 sbb1 1k
RNB2 nb2 sbb2 1k
RNB3 nb3 sbb3 1k
RNB4 nb4 sbb4 1k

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

* rshunt: 10 GOhm from every node to ground; keepopinfo: each AC run's operating point as a plot of its own,
* for the check below
.option rshunt=1e10 keepopinfo
.save XA XB vdrv vsup i(VIXA) i(VIXB)
.control
set num_threads=1
* no node sets on the code bits or inside drv_out, which the code changes
set nsfree = "(s[ab]b?|[pn][ab])[0-4]|xout[.].*"
* the supply at this corner, for the code bits' high level
let vddv = @VSUP[dc]
set vddval = "$&vddv"
* results kept in the constants plot across analyses
setplot const
let rat = vector(32)
let ra0 = 1
let smin = 1e3
let nbad = 0
* defined start: both outputs at code 0, VDRV 1.65 V, from zero with the supply ramped; by 100 us the
* servo has settled
tran 50n 100u uic
.include ic/nodeset.inc
set prev = 1.65
foreach vd 0.45 1.65 2.85
  * the level reached from the last solution by a DC sweep of VDRV (both outputs at code 0), node sets
  * there for the operating points of all its 63 AC runs
  let st = ($vd - $prev)/24
  if $vd ne $prev
    dc VDRVS $prev $vd $&st
  end
  .include ic/nodeset.inc
  alter VDRVS dc=$vd
  set prev = $vd
  destroy all
  foreach side 0 1
    if $side = 0
      set o = A
    else
      set o = B
    end
    let s = 0
    while s lt 32
      * code s on output o: bit k of s on VPok (SAk or SBk), its complement on VNok
      foreach k 0 1 2 3 4
        let b = floor(s/2^$k) - 2*floor(s/2^($k+1))
        let hi = b*$vddval
        let lo = (1-b)*$vddval
        alter VP$o$k dc=$&hi
        alter VN$o$k dc=$&lo
      end
      if $side = 1 and s = 0
        * both outputs at code 0: the same circuit as output A's code 0
        let const.rat[0] = 1/ra0
      else
        * the operating point and the 150 kHz solution
        ac lin 1 150e3 150e3
        let ia = mag(i(VIXA))
        let ib = mag(i(VIXB))
        * the loop holds: the outputs' common mode follows VDRV at 150 kHz (loop gain about 33 dB)
        let tcm = mag((v(XA)+v(XB))/(2*v(vdrv)))
        if abs(tcm - 1) gt 0.1 or ia le 0 or ib le 0
          echo "Error: output $o code $&s vdrv $vd: common mode transfer $&tcm, currents $&ia $&ib A"
          let const.nbad = const.nbad + 1
          let ia = 1
          let ib = 1
        end
        if $side = 0
          let r = ia/ib
        else
          let r = ib/ia
        end
        let const.rat[s] = r
        if s = 0
          let const.ra0 = r
        end
        * and at DC: the outputs' common mode sits on VDRV (the AC run's operating point)
        setplot previous
        let cm = abs((v(XA)+v(XB))/2 - v(vdrv))
        if cm gt 0.05
          echo "Error: output $o code $&s vdrv $vd: operating point's common mode off VDRV by $&cm V"
          let const.nbad = const.nbad + 1
        end
        destroy all
      end
      let s = s + 1
    end
    * back to code 0 on this output
    foreach k 0 1 2 3 4
      alter VP$o$k dc=0
      alter VN$o$k dc=$vddval
    end
    * the steps of this output at this level
    let s = 0
    while s lt 31
      let d = 100*(rat[s+1] - rat[s])/rat[0]
      if $side = 0
        echo "# A s=$&s vdrv=$vd"
      else
        echo "# B s=$&s vdrv=$vd"
      end
      echo "step_pct = $&d"
      if d lt smin
        let smin = d
      end
      let s = s + 1
    end
  end
end
if nbad gt 0
  echo "Error: $&nbad of 189 runs did not hold the loop or gave no output current"
end
echo "min_step_pct = $&smin"
.endc
.end
