magdet: equal detection windows, hold droop, CM-ripple rejection, gain and a 5 mV comparator decision
* What it measures (own rows, no locked row): magdet with comp on its hold capacitors and ls_dn on comp's
* output, five 40 us slots in the calibration logic's timing (rtl/kscc_cal.sv, clock 1.2 MHz, tc = 0.833 us):
* new codes (the differential peak) at clock 1, PK_RST high during clock 29, CMP_CLK high during clock 46,
* the logic reads the comparator at the end of clock 47, PK_SEL toggles at the slot end when the trial
* is accepted (the written hold becomes the best: roles swap). A slot is 6 drive periods, so every slot
* sees the same drive phase, as in the channel. Slots, with the bench's PK_SEL as the logic sets it:
*   slot 0  PK_SEL = 0, differential peak PK: HA written (forced, accepted: PK_SEL toggles)
*   slot 1  PK_SEL = 1, peak PK: HB written; an equal-magnitude trial against the best in HA (rejected)
*   slot 2  PK_SEL = 1, peak PK + D: HB written, strobe (HA < HB: the comparator must say 0; rejected)
*   slot 3  PK_SEL = 1, peak PK - D: HB written, strobe (HA > HB: it must say 1; accepted, toggles)
*   slot 4  PK_SEL = 0, peak PK plus 20 mV of 150 kHz CM ripple (in phase) on VOP and VON: HA written
* Figures (mV unless named; "at the strobe" is 5 ns before CMP_CLK rises at the level shifter's input):
*   held_v       HA at slot 0's strobe, V: the held level at peak PK (the header table of spice/magdet.spice
*                from `--at pk=...`)
*   creep_mv     the written hold from its strobe to the end of its slot (just before PK_SEL may toggle),
*                the largest change of the five slots, signed (row hold_creep, -2..2 mV)
*   eq_dh_mv     held best minus held trial at the trial's strobe for equal peaks: HA (written in slot 0)
*                minus HB (written in slot 1) at slot 1's strobe, signed (row hold_equal, -2..2 mV)
*   droop_mv     HA at the end of slot 2 minus HA at the end of slot 0: two slots of holding with two
*                strobes, signed (row hold_droop, -2..2 mV)
*   cm_err_mv    HA at slot 4's strobe (CM ripple) minus HA at slot 0's (none), signed (row hold_cm, -2..2)
*   rep_mv       HB at slot 1's strobe minus HA at slot 0's: same peak, other capacitor, drive phase 90
*                degrees later (own figure)
*   step_mv      the step the strobe puts on the written hold against the held one: change of (written
*                - held) from the strobe to half a clock after CMP_CLK falls, largest of slots 1..3, signed
*                (own figure: the switch opening while the comparator decides, and the kickback)
*   gain         (HB at slot 2's strobe - HB at slot 3's) / (2 D), held volts per volt of peak near PK
*   cmp_ok       1 if both decisions (slots 2 and 3) are right, read on ls_dn's output at the end of
*                clock 41 (row hold_compare; with samples = 10, row hold_compare_mismatch)
*   cmp_dh_mv    the smaller held difference |HA - HB| at those two strobes (D = 10.5 mV of peak gives
*                about 5 mV held at a gain near 0.44)
*   cmp_delay_ns CMP_CLK rising (VDD/2 at comp's CLK pin) to comp's OUT crossing VDD/2, the slowest of the
*                strobes where OUT changes (slot 3's always does), in ns
* Sources: VOP, VON = VDD/2 +- PK/2 sin(2 pi 150 kHz t) (+ ripple) through 200 ohm each (the charge
* amplifier's closed-loop output impedance); PK_RST, PK_SEL, CMP_CLK as the logic makes them: 0..vddl
* pulses with 2 ns edges through 500 ohm into three ls_up cells, as in the channel; IB from the bias cell
* fed 10 uA with 10 MOhm across it. Loads: comp on HA/HB, ls_dn on comp's OUT with 0.2 pF on its output.
* Start: from zero (uic), both supplies ramp up in 5 us and the inputs' mid level with them, so every
* latch takes its designed power-up state; the first reset comes at 19.2 us.
* Samples are read on a uniform 2 ns grid (linearize), by index = t / 2 ns; no .meas (its result lines
* would read as figures).
* Corner parameters used: {vdd}, {vddl}. Bench parameters: pk (0.1 V), d (0.0105 V).

.param pk = 0.1
.param d = 0.0105
.param tc = {1/1.2e6}
.param ts = {48/1.2e6}

* supplies, ramped from zero; bias reference
VDD  vdd_s  0 pwl(0 0 5u {vdd})
RVDD vdd_s vdd 0.5
VDDL vddl_s 0 pwl(0 0 5u {vddl})
RVDDL vddl_s vddl 0.5
IREF vdd iref dc 10u
RREF vdd iref 10meg
XBIAS vdd 0 iref ibd ibc ibm vcm bias

* differential input: peak and ripple enable as PWL control voltages, changed at clock 1 of a slot
VAMP amp 0 pwl(0 {pk} {ts+tc} {pk} {ts+tc+0.5u} {pk} {2*ts+tc} {pk} {2*ts+tc+0.5u} {pk+d}
+ {3*ts+tc} {pk+d} {3*ts+tc+0.5u} {pk-d} {4*ts+tc} {pk-d} {4*ts+tc+0.5u} {pk})
VCME cme 0 pwl(0 0 {4*ts+tc} 0 {4*ts+tc+0.5u} 1)
BOP  vops 0 V = v(vdd_s)/2 + v(amp)/2*sin(2*3.14159265*150e3*time) + 0.02*v(cme)*sin(2*3.14159265*150e3*time)
BON  vons 0 V = v(vdd_s)/2 - v(amp)/2*sin(2*3.14159265*150e3*time) + 0.02*v(cme)*sin(2*3.14159265*150e3*time)
ROP  vops vop 200
RON  vons von 200

* the logic's outputs (1.2 V, 2 ns edges, through 500 ohm) into ls_up as in the channel:
* PK_RST during clock 29, CMP_CLK during clock 46, PK_SEL 0 / 1 / 1 / 1 / 0 (toggles at slot ends)
VRST rstl 0 pulse(0 {vddl} {29*tc} 2n 2n {tc-2n} {ts})
VCLK clkl 0 pulse(0 {vddl} {46*tc} 2n 2n {tc-2n} {ts})
VSEL sell 0 pwl(0 0 {ts} 0 {ts+2n} {vddl} {4*ts} {vddl} {4*ts+2n} 0)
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
save ha hb clk cout dout amp vdd vddl
tran 2n 200u 0 10n uic
linearize v(ha) v(hb) v(clk) v(cout) v(dout) v(amp) v(vdd) v(vddl)
let tc = 1/1.2e6
let tsl = 48 * tc
let dt = 2e-9
let vh = v(vdd)[length(v(ha)) - 1] / 2
let vl = v(vddl)[length(v(ha)) - 1]
compose sel values 0 1 1 1 0
* per slot: written and held level at the strobe, written level at the slot end, step over the strobe
let hw = vector(5)
let hh = vector(5)
let hwe = vector(5)
let stp = vector(5)
let cre = vector(5)
let dec = vector(5)
let tdl = vector(5)
let chg = vector(5)
let k = 0
while k < 5
  let i1 = floor((k * tsl + 46 * tc - 5e-9) / dt)
  let i2 = floor((k * tsl + 47.5 * tc) / dt)
  let ie = floor(((k + 1) * tsl - 5e-9) / dt)
  if sel[k] = 0
    let hw[k] = v(ha)[i1]
    let hh[k] = v(hb)[i1]
    let hwe[k] = v(ha)[ie]
    let stp[k] = (v(ha)[i2] - v(hb)[i2]) - (v(ha)[i1] - v(hb)[i1])
  else
    let hw[k] = v(hb)[i1]
    let hh[k] = v(ha)[i1]
    let hwe[k] = v(hb)[ie]
    let stp[k] = (v(hb)[i2] - v(ha)[i2]) - (v(hb)[i1] - v(ha)[i1])
  end
  let cre[k] = hwe[k] - hw[k]
  let dec[k] = v(dout)[ie]
  * delay: from CMP_CLK's logic edge, count the 2 ns samples before comp's CLK crosses VDD/2 (200 ns
  * window) and before OUT comes within VDD/2 of where it ends (300 ns window); +- 1 ns
  let i0 = floor((k * tsl + 46 * tc) / dt)
  let wc = v(clk)[i0, i0 + 100]
  let wo = v(cout)[i0, i0 + 150]
  let nc = mean(wc lt vh) * length(wc)
  let no = mean(abs(wo - wo[150]) gt vh) * length(wo)
  let chg[k] = abs(wo[150] - wo[0]) gt vh
  let tdl[k] = (no - nc) * dt
  let k = k + 1
end
let creep = cre[0]
let k = 1
while k < 5
  if abs(cre[k]) > abs(creep)
    let creep = cre[k]
  end
  let k = k + 1
end
let step = stp[1]
let k = 2
while k < 4
  if abs(stp[k]) > abs(step)
    let step = stp[k]
  end
  let k = k + 1
end
let tdmax = tdl[3]
let k = 0
while k < 5
  if chg[k] > 0.5 and tdl[k] > tdmax
    let tdmax = tdl[k]
  end
  let k = k + 1
end
let ia = floor((tsl - 5e-9) / dt)
let ib = floor((3 * tsl - 5e-9) / dt)
let creep_mv = creep * 1000
let eq_dh_mv = (hh[1] - hw[1]) * 1000
let droop_mv = (v(ha)[ib] - v(ha)[ia]) * 1000
let cm_err_mv = (hw[4] - hw[0]) * 1000
let rep_mv = (hw[1] - hw[0]) * 1000
let step_mv = step * 1000
let i2s = floor((2 * tsl + 46 * tc) / dt)
let i3s = floor((3 * tsl + 46 * tc) / dt)
let g = (hw[2] - hw[3]) / (v(amp)[i2s] - v(amp)[i3s])
let dh2 = abs(hw[2] - hh[2]) * 1000
let dh3 = abs(hw[3] - hh[3]) * 1000
let dh = dh2
if dh3 < dh2
  let dh = dh3
end
let ok = 0
if dec[2] < 0.3 * vl and dec[3] > 0.7 * vl and chg[3] > 0.5
  let ok = 1
end
let tdns = tdmax * 1e9
let held = hw[0]
echo "held_v = $&held"
echo "creep_mv = $&creep_mv"
echo "eq_dh_mv = $&eq_dh_mv"
echo "droop_mv = $&droop_mv"
echo "cm_err_mv = $&cm_err_mv"
echo "rep_mv = $&rep_mv"
echo "step_mv = $&step_mv"
echo "gain = $&g"
echo "cmp_ok = $&ok"
echo "cmp_dh_mv = $&dh"
echo "cmp_delay_ns = $&tdns"
.endc
.end
