* param_comp: the comparator's model parameter (kscc_comp): its input offset, the HA - HB at which the
* decision flips. A deck body: `python3 -m kscc.modelfit` writes it into its run deck after a title, the
* corner's .include lines ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) and `.param hcm = ...`, the common level of
* the inputs: the detector's held level at a 0.1 V peak at the same corner (from param_magdet), where the
* calibration's last decisions are taken (design review R17). Run alone, add `.param hcm = 0.6`.
* Fixture: comp with ls_up on CLK (the logic's 0..vddl pulse, 2 ns edges, through 500 ohm) and ls_dn
*   (0.2 pF) on OUT, as in benches/magdet.sp; HA and HB each on a 3 pF hold (cmim 45 x 45 um, as magdet's)
*   fed through 100 kOhm from hcm + d/2 and hcm - d/2 (DC sources VHA, VHB on VCMH). Supplies ramped from
*   zero in 5 us (uic), so the latch and ls_up start in their designed states; one strobe, CMP_CLK high
*   for one clock (1.2 MHz) from 10 us.
* Search: a bisection limited by count. d = -4 mV and +4 mV first (they must decide 0 and 1: the flip
*   lies between), then 8 halvings of that bracket: 10 transient runs, the offset to 16 uV (half the last
*   bracket; ngspice's own resolution of a node near 0.6 V is about reltol x 0.6 V = 60 uV). One strobe
*   a run, so each decision is a fresh one: a staircase of 61 strobes in one run took 70 s of CPU (about
*   400 time points a strobe, tt) and read, a tenth of a millivolt from its flip, one decision against
*   its neighbours (1 at -0.11 mV, 0 at -0.01 mV: within the simulator's resolution).
* Record (printed): for run k = 0..9, cmp_d{k}, V(HA) - V(HB) at comp's pins 5 ns before the strobe's
*   logic edge (V), and cmp_o{k}, ls_dn's output 5 ns before the end of the clock after the strobe (V;
*   the latch holds the decision); cmp_vddl, the logic supply (V). Samples on a 1 ns grid (linearize).
* Corner parameters used: {vdd}, {vddl}; deck parameter hcm.

.param tc = {1/1.2e6}

VDD  vdd_s  0 pwl(0 0 5u {vdd})
RVDD vdd_s vdd 0.5
VDDL vddl_s 0 pwl(0 0 5u {vddl})
RVDDL vddl_s vddl 0.5

* inputs: hcm +- d/2 through 100 kOhm onto the holds (d set by .control)
VCMH cmh 0 dc {hcm}
VHA has cmh dc 0
VHB hbs cmh dc 0
RHA has ha 100k
RHB hbs hb 100k
XCHA ha 0 cap_cmim w=45e-6 l=45e-6
XCHB hb 0 cap_cmim w=45e-6 l=45e-6

* strobe: the logic's CMP_CLK through ls_up
VCLK clkl 0 pulse(0 {vddl} 10u 2n 2n {tc-2n} 1)
RCLK clkl lclk 500
XLC  vdd vddl 0 lclk clk clkb ls_up

XCMP vdd 0 ha hb clk cout comp
XLD  vdd vddl 0 cout dout doutb ls_dn
CLD  dout 0 0.2p

.control
set num_threads=1
save ha hb dout vddl
let dt = 1e-9
let i1 = floor((10e-6 - 5e-9) / dt)
let i2 = floor((10e-6 + 2/1.2e6 - 5e-9) / dt)
* bracket ends, then halvings: lo decides 0, hi decides 1
setplot const
let lo = -4e-3
let hi = 4e-3
let k = 0
while k < 10
  if k = 0
    let d = lo
  end
  if k = 1
    let d = hi
  end
  if k > 1
    let d = (lo + hi)/2
  end
  let dh = d/2
  let dl = -d/2
  alter VHA dc = $&dh
  alter VHB dc = $&dl
  tran 1n 11.7u 0 50n uic
  linearize v(ha) v(hb) v(dout) v(vddl)
  let dd = v(ha)[i1] - v(hb)[i1]
  let oo = v(dout)[i2]
  let vv = v(vddl)[i2]
  set pl = $curplot
  setplot const
  set ks = "$&k"
  let cmp_d{$ks} = {$pl}.dd
  let cmp_o{$ks} = {$pl}.oo
  let vl = {$pl}.vv
  print cmp_d{$ks} cmp_o{$ks}
  let dec = cmp_o{$ks} gt vl/2
  if k > 1
    if dec
      let hi = d
    else
      let lo = d
    end
  end
  destroy all
  let k = k + 1
end
let cmp_vddl = vl
print cmp_vddl
.endc
.end
