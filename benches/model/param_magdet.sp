* param_magdet: the magnitude detector's model parameters (kscc_magdet): held level at the strobe against
* the differential 150 kHz peak at the interface's eight peaks, and the droop of a holding capacitor.
* A deck body: `python3 -m kscc.modelfit` writes it into its run deck after a title and the corner's
* .include lines ($SIGNOFF_HEADER, $SIGNOFF_NETLIST).
* Fixture and timing as benches/magdet.sp: magdet with comp on its holds and ls_dn (0.2 pF) on comp's
*   output; VOP, VON = VDD/2 +- PK/2 sin(2 pi 150 kHz t) through 200 ohm each; PK_RST, PK_SEL, CMP_CLK as
*   the logic makes them (0..vddl, 2 ns edges, 500 ohm) through three ls_up cells; bias from 10 uA with
*   10 MOhm across it; supplies ramped from zero in 5 us (uic). Slots of 42 clocks at 1.2 MHz (35 us,
*   5.25 drive periods: the drive phase moves 90 degrees a slot, as in the channel): the peak changes at
*   clock 1, PK_RST is high during clock 23, CMP_CLK during clock 40, PK_SEL changes at a slot end.
*   slot 0     PK_SEL = 0, peak 0.1 V: HA written (benches/magdet.sp's slot 0: the held-level table of
*              spice/magdet.spice's header)
*   slots 1..7 PK_SEL = 1, peaks 0.05, 0.2, 0, 0.5, 1.0, 1.5, 2.2 V: HB written; HA holds throughout
* Record (printed), for slot k = 0..7 at its strobe (5 ns before CMP_CLK rises at the level shifter's
*   input): md_pk{k}, the peak applied (V); md_h{k}, the written hold (V). Droop: md_hold0, md_hold1, HA at
*   the strobes of slots 0 (where it was written) and 2 (V), and md_thold0, md_thold1 their times (s): two
*   slots of holding, the longest a calibration holds its best (architecture, Calibration), while HB is
*   written at 0.05 and 0.2 V, either side of HA's 0.1 V. Strobe to strobe, because the comparator reads
*   the holds there: between strobes HA falls and rises again by 0.6..0.9 mV within each slot (up after its
*   strobe, down in the window that writes the other hold), so the ends of slots, which benches/magdet.sp's
*   droop_mv reads, see that swing (+0.86 mV over slot 1, none over slots 2..7) rather than the drift
*   between strobes (+0.17 mV a slot at first, +0.8 mV over seven slots; tt, a scratch run of this deck that
*   printed HA at every strobe and slot end).
* Samples are read on a uniform 2 ns grid (linearize), by index = t / 2 ns. Maximum step 50 ns against
*   benches/magdet.sp's 10 ns (half the run time): held_v moved by 0.03 mV and droop_mv by 0.001 mV
*   at tt (benches/magdet.sp both ways, scratch runs).
* Corner parameters used: {vdd}, {vddl}.

.param tc = {1/1.2e6}
.param ts = {42/1.2e6}

* supplies, ramped from zero; bias reference
VDD  vdd_s  0 pwl(0 0 5u {vdd})
RVDD vdd_s vdd 0.5
VDDL vddl_s 0 pwl(0 0 5u {vddl})
RVDDL vddl_s vddl 0.5
IREF vdd iref dc 10u
RREF vdd iref 10meg
XBIAS vdd 0 iref ibd ibc ibm vcm bias

* differential input: the peak, a PWL control voltage changed at clock 1 of each slot (0.5 us ramps)
VAMP amp 0 pwl(0 0.1 {ts+tc} 0.1 {ts+tc+0.5u} 0.05 {2*ts+tc} 0.05 {2*ts+tc+0.5u} 0.2
+ {3*ts+tc} 0.2 {3*ts+tc+0.5u} 0 {4*ts+tc} 0 {4*ts+tc+0.5u} 0.5
+ {5*ts+tc} 0.5 {5*ts+tc+0.5u} 1.0 {6*ts+tc} 1.0 {6*ts+tc+0.5u} 1.5
+ {7*ts+tc} 1.5 {7*ts+tc+0.5u} 2.2)
BOP  vops 0 V = v(vdd_s)/2 + v(amp)/2*sin(2*3.14159265*150e3*time)
BON  vons 0 V = v(vdd_s)/2 - v(amp)/2*sin(2*3.14159265*150e3*time)
ROP  vops vop 200
RON  vons von 200

* the logic's outputs (1.2 V, 2 ns edges, through 500 ohm) into ls_up as in the channel:
* PK_RST during clock 23, CMP_CLK during clock 40, PK_SEL 0 in slot 0, 1 after
VRST rstl 0 pulse(0 {vddl} {23*tc} 2n 2n {tc-2n} {ts})
VCLK clkl 0 pulse(0 {vddl} {40*tc} 2n 2n {tc-2n} {ts})
VSEL sell 0 pwl(0 0 {ts} 0 {ts+2n} {vddl})
RRST rstl lrst 500
RCLK clkl lclk 500
RSEL sell lsel 500
XLR  vdd vddl 0 lrst pkrst pkrstb ls_up
XLC  vdd vddl 0 lclk clk clkb ls_up
XLS  vdd vddl 0 lsel pksel pkselb ls_up

XMD  vdd 0 vop von pkrst pksel clk ha hb ibm magdet
XCMP vdd 0 ha hb clk cout comp
XLD  vdd vddl 0 cout dout doutb ls_dn
CLD  dout 0 0.2p

.control
set num_threads=1
save ha hb amp
tran 2n 280u 0 50n uic
linearize v(ha) v(hb) v(amp)
let tc = 1/1.2e6
let tsl = 42 * tc
let dt = 2e-9
let k = 0
while k < 8
  set ks = "$&k"
  let i1 = floor((k * tsl + 40 * tc - 5e-9) / dt)
  let md_pk{$ks} = v(amp)[i1]
  if k = 0
    let md_h{$ks} = v(ha)[i1]
  else
    let md_h{$ks} = v(hb)[i1]
  end
  print md_pk{$ks} md_h{$ks}
  let k = k + 1
end
let ia = floor((40 * tc - 5e-9) / dt)
let ib = floor((2 * tsl + 40 * tc - 5e-9) / dt)
let md_hold0 = v(ha)[ia]
let md_hold1 = v(ha)[ib]
let md_thold0 = ia * dt
let md_thold1 = ib * dt
print md_hold0 md_hold1 md_thold0 md_thold1
.endc
.end
