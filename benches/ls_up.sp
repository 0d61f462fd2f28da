ls_up: 1.2 V to 3.3 V level shifter into a pir gate net, both edges and the power-up state
* What it measures (own rows; a short bench, also for runs at crossings of process, supply and
* temperature): one ls_up cell at vddl {vddl} (1.08 V at ss_cold, its weakest pull-down against the
* strongest relative pull-up) driving 2.6 pF on OUT and on OUTB (a pir bit-0 gate net, the largest load
* of the 21 in the channel), its input from the logic's 1.2 V output (2 ns edges) through 500 ohm.
*   powerup_ok  1 if, after both supplies ramp up from zero (uic, 5 us) with IN low, OUT sits below
*               VDD/10 and OUTB above 0.9 VDD (the designed state OUT = 0) (row ls_up_powerup)
*   delay_ns    IN crossing vddl/2 to the output crossing VDD/2, printed four times: OUT rising, OUTB
*               falling (IN rises at 8 us), OUT falling, OUTB rising (IN falls at 9 us) (row ls_up_delay)
*   edge_ns     10..90 % transition time of OUT and OUTB, printed four times, as delay_ns (row ls_up_edge)
*   swing_pct   the smaller of OUT's and OUTB's high minus low level, as a share of VDD, in %
*               (row ls_up_swing)
* Bounds, from the channel's need: a code must settle well inside its 19 us; PK_RST and CMP_CLK must
* arrive and switch within a small part of the 0.83 us clock (the detection window and the comparator's
* decision count from them): 50 ns (6 % of a clock) for delay and edge.
* Start: from zero (uic), both supplies ramp up in 5 us through 0.5 ohm; IN low until 8 us.
* Corner parameters used: {vdd}, {vddl}.

VDD  vdd_s  0 pwl(0 0 5u {vdd})
RVDD vdd_s vdd 0.5
VDDL vddl_s 0 pwl(0 0 5u {vddl})
RVDDL vddl_s vddl 0.5
VIN  in_s 0 pwl(0 0 8u 0 8.002u {vddl} 9u {vddl} 9.002u 0)
RIN  in_s in 500

X1 vdd vddl 0 in out outb ls_up
COUT  out  0 2.6p
COUTB outb 0 2.6p

.control
set num_threads=1
save in out outb vdd vddl
tran 0.1n 10u 0 2n uic
let vh = v(vdd)[length(v(vdd)) - 1]
let vlh = v(vddl)[length(v(vdd)) - 1] / 2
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
meas tran tinr when v(in)=$&vlh rise=1 > /dev/null
meas tran tinf when v(in)=$&vlh fall=1 > /dev/null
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
