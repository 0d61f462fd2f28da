ls_dn: 3.3 V to 1.2 V level shifter from the comparator into the logic, both edges and the power-up state
* What it measures (own rows; a short bench, also for runs at crossings of process, supply and
* temperature): one ls_dn cell at vddl {vddl} (1.08 V at ss_cold: the weakest VDDL PMOS) driving 0.2 pF on
* OUT (the logic's input and its wire; OUTB unused in the channel, 10 fF of wire), its input from comp's
* output inverter: 0..VDD with 3 ns edges through 2 kOhm (that inverter's on-resistance, about 1..2 kOhm).
*   powerup_ok  1 if, after both supplies ramp up from zero (uic, 5 us) with IN low (comp's power-up
*               state), OUT sits below vddl/10 and OUTB above 0.9 vddl (row ls_dn_powerup)
*   delay_ns    IN leaving 10 % of its swing (the start of its edge) to the output crossing vddl/2, printed
*               four times: OUT rising, OUTB falling (IN rises at 8 us), OUT falling, OUTB rising (IN
*               falls at 9 us) (row ls_dn_delay). Not from VDD/2: the input threshold (about 0.5 V) sits
*               low, so OUTB falls before IN reaches VDD/2 (-0.4 ns at tt)
*   edge_ns     10..90 % transition time of OUT and OUTB, printed four times, as delay_ns (row ls_dn_edge)
*   swing_pct   the smaller of OUT's and OUTB's high minus low level, as a share of vddl, in %
*               (row ls_dn_swing)
* Bound, from the channel's need: the logic reads the comparator 1.67 us after the strobe (end of clock
* 41); 50 ns (6 % of a clock) for delay and edge keeps the read far from the decision.
* Start: from zero (uic), both supplies ramp up in 5 us through 0.5 ohm; IN low until 8 us.
* Corner parameters used: {vdd}, {vddl}.

VDD  vdd_s  0 pwl(0 0 5u {vdd})
RVDD vdd_s vdd 0.5
VDDL vddl_s 0 pwl(0 0 5u {vddl})
RVDDL vddl_s vddl 0.5
VIN  in_s 0 pwl(0 0 8u 0 8.003u {vdd} 9u {vdd} 9.003u 0)
RIN  in_s in 2k

X1 vdd vddl 0 in out outb ls_dn
COUT  out  0 0.2p
COUTB outb 0 10f

.control
set num_threads=1
save in out outb vdd vddl
tran 0.1n 10u 0 2n uic
let vh = v(vddl)[length(v(vdd)) - 1]
let vin10 = v(vdd)[length(v(vdd)) - 1] * 0.1
let vin90 = v(vdd)[length(v(vdd)) - 1] * 0.9
let v10 = 0.1 * vh
let v50 = 0.5 * vh
let v90 = 0.9 * vh
* measures write to /dev/null; every one that the figures use starts at a failing value
let tinr = 0
let tinf = 0
let tor = 1
let tof = 1
let tbf = 1
let tbr = 1
let ro1 = 1
let ro2 = 1
let fo1 = 1
let fo2 = 1
let fb1 = 1
let fb2 = 1
let rb1 = 1
let rb2 = 1
meas tran tinr when v(in)=$&vin10 rise=1 > /dev/null
meas tran tinf when v(in)=$&vin90 fall=1 > /dev/null
meas tran tor when v(out)=$&v50 rise=1 from=7.5u > /dev/null
meas tran tof when v(out)=$&v50 fall=1 from=8.5u > /dev/null
meas tran tbf when v(outb)=$&v50 fall=1 from=7.5u > /dev/null
meas tran tbr when v(outb)=$&v50 rise=1 from=8.5u > /dev/null
meas tran ro1 when v(out)=$&v10 rise=1 from=7.5u > /dev/null
meas tran ro2 when v(out)=$&v90 rise=1 from=7.5u > /dev/null
meas tran fo1 when v(out)=$&v90 fall=1 from=8.5u > /dev/null
meas tran fo2 when v(out)=$&v10 fall=1 from=8.5u > /dev/null
meas tran fb1 when v(outb)=$&v90 fall=1 from=7.5u > /dev/null
meas tran fb2 when v(outb)=$&v10 fall=1 from=7.5u > /dev/null
meas tran rb1 when v(outb)=$&v10 rise=1 from=8.5u > /dev/null
meas tran rb2 when v(outb)=$&v90 rise=1 from=8.5u > /dev/null
* levels: power-up (7.9 us), settled high and low
meas tran opu find v(out) at=7.9u > /dev/null
meas tran bpu find v(outb) at=7.9u > /dev/null
meas tran ohi find v(out) at=8.9u > /dev/null
meas tran olo find v(out) at=9.9u > /dev/null
meas tran bhi find v(outb) at=9.9u > /dev/null
meas tran blo find v(outb) at=8.9u > /dev/null
let pu = 0
if opu < v10 and bpu > v90
  let pu = 1
end
let d1 = (tor - tinr) * 1e9
let d2 = (tbf - tinr) * 1e9
let d3 = (tof - tinf) * 1e9
let d4 = (tbr - tinf) * 1e9
let e1 = (ro2 - ro1) * 1e9
let e2 = (fb2 - fb1) * 1e9
let e3 = (fo2 - fo1) * 1e9
let e4 = (rb2 - rb1) * 1e9
let sw = (ohi - olo) / vh * 100
let swb = (bhi - blo) / vh * 100
if swb < sw
  let sw = swb
end
echo "powerup_ok = $&pu"
echo "delay_ns = $&d1"
echo "delay_ns = $&d2"
echo "delay_ns = $&d3"
echo "delay_ns = $&d4"
echo "edge_ns = $&e1"
echo "edge_ns = $&e2"
echo "edge_ns = $&e3"
echo "edge_ns = $&e4"
echo "swing_pct = $&sw"
echo "case: OUT rises $&d1 ns, OUTB falls $&d2 ns after IN rises; OUT falls $&d3 ns, OUTB rises $&d4 ns after IN falls"
.endc
.end
