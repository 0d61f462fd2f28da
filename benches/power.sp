power: mean supply power of the whole channel with the panel and the drive on
* Row: power (power.total_mw, max 6 mW, tt). Own figures: vdd_mw, vddl_mw.
* The whole channel with the 12 % panel (electrode A 313.6 pF, B 280 pF, each behind 1380 ohm), fixed
* near-optimal codes s_a = 10, r_b = 9, the 150 kHz 2.4 Vpp drive through 50 ohm, and the detector and
* comparator running as in calibration (PK_RST one clock and CMP_CLK one clock every 40 us slot, from
* 1.2 V pulse sources with 2 ns edges through 500 ohm). The run starts from zero (uic) with both supplies
* ramping up in 5 us, so every latch takes its designed power-up state (a DC operating point of the
* whole channel, latches and floating hold capacitors included, converged in one run and not in the
* next). It settles to 60 us, then averages the power drawn from VDD and VDDL over 10 whole periods.
.include ../spice/channel.spice

VDD vdd_s 0 pwl(0 0 5u {vdd})
RVDD vdd_s vdd 0.5
VDDL vddl_s 0 pwl(0 0 5u {vddl})
RVDDL vddl_s vddl 0.5
IREF vdd iref 10u
RIREF vdd iref 10Meg
VDRV vdrv_s 0 sin(1.65 1.2 150k 0 0 0)
RDRV vdrv_s vdrv 50
VHI hi_s 0 {vddl}
RHI hi_s hi 500
VLO lo_s 0 0
RLO lo_s lo 500
VPR pr_s 0 pulse(0 {vddl} 24.1667u 2n 2n 831.333n 40u)
RPR pr_s pr 500
VCC cc_s 0 pulse(0 {vddl} 38.3333u 2n 2n 831.333n 40u)
RCC cc_s cc 500

X1 vdd vddl 0 iref vdrv pad_a pad_b vop von ha hb
+ lo hi lo hi lo lo lo lo lo lo lo lo lo lo hi lo lo hi
+ pr lo cc lo lcmp channel

RPA pad_a ea 1380
CPA ea 0 313.6p
RPB pad_b eb 1380
CPB eb 0 280p

.control
set num_threads=1
save vdd vddl vdd_s vddl_s
tran 20n 126.6667u 0 50n uic
let pvdd = v(vdd_s) * (v(vdd_s) - v(vdd)) / 0.5
let pvddl = v(vddl_s) * (v(vddl_s) - v(vddl)) / 0.5
meas tran pvdd_avg avg pvdd from=60u to=126.6667u > /dev/null
meas tran pvddl_avg avg pvddl from=60u to=126.6667u > /dev/null
let vdd_mw = pvdd_avg * 1e3
let vddl_mw = pvddl_avg * 1e3
let total_mw = vdd_mw + vddl_mw
echo "vdd_mw = $&vdd_mw"
echo "vddl_mw = $&vddl_mw"
echo "total_mw = $&total_mw"
.endc
.end
