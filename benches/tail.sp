tail: the DC tail of a code step at the detector's window start, servo held, slot timing
.param tclk={1/1.2e6} te0=408.333n
* clock edge k of the logic, as the calib bench's clock source gives it
.func edge(k) {te0 + k * tclk}
* slot timing: a code step lands on edge 3 of a drive period (8 edges), the window opens settle edges later
.param ehold=163

* supplies and references
VSUP vsup 0 pwl(0 0 5u {vdd})
RSUP vsup VDD 0.5
IREF VDD iref 10u
RREF VDD iref 10Meg
XBIAS VDD 0 iref ibdrv ibca ibmd VCM bias
VDRVS vdrvs 0 dc 1.65 sin(1.65 1.2 150k 0 0 0)
RDRV vdrvs vdrv 50

* the channel's analog path
XOTA VDD 0 vdrv XA XB PG NG ibdrv drv_ota
XOUT VDD 0 PG NG XA XB sa0 sa1 sa2 sa3 lo sa0b sa1b sa2b sa3b hib lo lo lo lo lo hib hib hib hib hib drv_out
XPIRA VDD 0 XA PAD_A ra0 ra1 ra2 ra3 ra0b ra1b ra2b ra3b pir
XPIRB VDD 0 XB PAD_B rb0 rb1 rb2 rb3 rb0b rb1b rb2b rb3b pir
XCA VDD 0 XA XB VOP VON VCM ibca VON VOP CMC CMC hold holdb ca
XMD VDD 0 VOP VON lo lo lo HA HB ibmd magdet
XCWXA XA 0 cparasitic c=60f
XCWXB XB 0 cparasitic c=60f
XCWOP VOP 0 cparasitic c=40f
XCWON VON 0 cparasitic c=40f
XCWPA PAD_A 0 cparasitic c=100f
XCWPB PAD_B 0 cparasitic c=100f

* panel, 12 % on electrode A
RPA PAD_A EA 1380
CPA EA 0 313.6p
RPB PAD_B EB 1380
CPB EB 0 280p

* codes (s_a, r_a, r_b) at 3.3 V levels through 1 kOhm, as from ls_up, in the calibration's order of steps;
* the servo held from ehold
*   edge  codes        step                        settling (clocks)
*   171   (5, 0, 5)    start
*   235   (9, 0, 9)    coarse line (+4, +4)        36
*   331   (13, 0, 13)  coarse line                 36
*   427   (10, 0, 10)  back from the line (-3, -3) 36
*   523   (11, 0, 10)  one LSB of s                28
*   619   (11, 0, 11)  one LSB of r                28
*   715   (11, 0, 15)  coarse r (+4)               28
*   811   (11, 0, 7)   coarse r (-8)               28
*   907   (11, 2, 0)   r across zero (9 codes)     28
*   1003  (11, 0, 3)   r back across zero          28
.func up(k) {edge(k)}
.func dn(k) {edge(k) + 5n}
VHI his 0 {vdd}
RHI his hib 1k
VLO los 0 0
RLO los lo 1k
VSA0   sa0s  0 pwl(0 0 {up(171)} 0 {dn(171)} {vdd} {up(427)} {vdd} {dn(427)} 0 {up(523)} 0 {dn(523)} {vdd})
VSA0B  sa0bs 0 pwl(0 {vdd} {up(171)} {vdd} {dn(171)} 0 {up(427)} 0 {dn(427)} {vdd} {up(523)} {vdd} {dn(523)} 0)
VSA1   sa1s  0 pwl(0 0 {up(427)} 0 {dn(427)} {vdd})
VSA1B  sa1bs 0 pwl(0 {vdd} {up(427)} {vdd} {dn(427)} 0)
VSA2   sa2s  0 pwl(0 0 {up(171)} 0 {dn(171)} {vdd} {up(235)} {vdd} {dn(235)} 0 {up(331)} 0 {dn(331)} {vdd} {up(427)} {vdd} {dn(427)} 0)
VSA2B  sa2bs 0 pwl(0 {vdd} {up(171)} {vdd} {dn(171)} 0 {up(235)} 0 {dn(235)} {vdd} {up(331)} {vdd} {dn(331)} 0 {up(427)} 0 {dn(427)} {vdd})
VSA3   sa3s  0 pwl(0 0 {up(235)} 0 {dn(235)} {vdd})
VSA3B  sa3bs 0 pwl(0 {vdd} {up(235)} {vdd} {dn(235)} 0)
VRA0   ra0s  0 pwl(0 0)
VRA0B  ra0bs 0 pwl(0 {vdd})
VRA1   ra1s  0 pwl(0 0 {up(907)} 0 {dn(907)} {vdd} {up(1003)} {vdd} {dn(1003)} 0)
VRA1B  ra1bs 0 pwl(0 {vdd} {up(907)} {vdd} {dn(907)} 0 {up(1003)} 0 {dn(1003)} {vdd})
VRA2   ra2s  0 pwl(0 0)
VRA2B  ra2bs 0 pwl(0 {vdd})
VRA3   ra3s  0 pwl(0 0)
VRA3B  ra3bs 0 pwl(0 {vdd})
VRB0   rb0s  0 pwl(0 0 {up(171)} 0 {dn(171)} {vdd} {up(427)} {vdd} {dn(427)} 0 {up(619)} 0 {dn(619)} {vdd} {up(907)} {vdd} {dn(907)} 0 {up(1003)} 0 {dn(1003)} {vdd})
VRB0B  rb0bs 0 pwl(0 {vdd} {up(171)} {vdd} {dn(171)} 0 {up(427)} 0 {dn(427)} {vdd} {up(619)} {vdd} {dn(619)} 0 {up(907)} 0 {dn(907)} {vdd} {up(1003)} {vdd} {dn(1003)} 0)
VRB1   rb1s  0 pwl(0 0 {up(427)} 0 {dn(427)} {vdd} {up(907)} {vdd} {dn(907)} 0 {up(1003)} 0 {dn(1003)} {vdd})
VRB1B  rb1bs 0 pwl(0 {vdd} {up(427)} {vdd} {dn(427)} 0 {up(907)} 0 {dn(907)} {vdd} {up(1003)} {vdd} {dn(1003)} 0)
VRB2   rb2s  0 pwl(0 0 {up(171)} 0 {dn(171)} {vdd} {up(235)} {vdd} {dn(235)} 0 {up(331)} 0 {dn(331)} {vdd} {up(427)} {vdd} {dn(427)} 0 {up(715)} 0 {dn(715)} {vdd} {up(907)} {vdd} {dn(907)} 0)
VRB2B  rb2bs 0 pwl(0 {vdd} {up(171)} {vdd} {dn(171)} 0 {up(235)} 0 {dn(235)} {vdd} {up(331)} {vdd} {dn(331)} 0 {up(427)} 0 {dn(427)} {vdd} {up(715)} {vdd} {dn(715)} 0 {up(907)} 0 {dn(907)} {vdd})
VRB3   rb3s  0 pwl(0 0 {up(235)} 0 {dn(235)} {vdd} {up(811)} {vdd} {dn(811)} 0)
VRB3B  rb3bs 0 pwl(0 {vdd} {up(235)} {vdd} {dn(235)} 0 {up(811)} 0 {dn(811)} {vdd})
VHLD  holds  0 pwl(0 0 {up(ehold)} 0 {dn(ehold)} {vdd})
VHLDB holdbs 0 pwl(0 0 5u {vdd} {up(ehold)} {vdd} {dn(ehold)} 0)
RSA0   sa0s  sa0  1k
RSA0B  sa0bs sa0b  1k
RSA1   sa1s  sa1  1k
RSA1B  sa1bs sa1b  1k
RSA2   sa2s  sa2  1k
RSA2B  sa2bs sa2b  1k
RSA3   sa3s  sa3  1k
RSA3B  sa3bs sa3b  1k
RRA0   ra0s  ra0  1k
RRA0B  ra0bs ra0b  1k
RRA1   ra1s  ra1  1k
RRA1B  ra1bs ra1b  1k
RRA2   ra2s  ra2  1k
RRA2B  ra2bs ra2b  1k
RRA3   ra3s  ra3  1k
RRA3B  ra3bs ra3b  1k
RRB0   rb0s  rb0  1k
RRB0B  rb0bs rb0b  1k
RRB1   rb1s  rb1  1k
RRB1B  rb1bs rb1b  1k
RRB2   rb2s  rb2  1k
RRB2B  rb2bs rb2b  1k
RRB3   rb3s  rb3  1k
RRB3B  rb3bs rb3b  1k
RHLD  holds  hold  1k
RHLDB holdbs holdb 1k

.control
set num_threads=1
option rshunt=1e12
save VOP VON
tran 20n 915u 0 50n uic
let vd = v(VOP) - v(VON)
let tclk = 1/1.2e6
let te0 = 408.333e-9
* window start: the settling of the step's slot in rtl/kscc_cal.sv (pk_rst at T_RST, 8 clocks more in a
* coarse slot and the slot after it); tail: VOP - VON there less the same phase 7 drive periods later
let worst = 0
let k = 0
foreach name tail_line_mv tail_line2_mv tail_back_mv tail_step_s_mv tail_step_r_mv tail_coarse_r_up_mv tail_coarse_r_dn_mv tail_cross_r_mv tail_back_r_mv
  let e = 235 + 96 * k
  let settle = 28
  if k lt 3
    let settle = 36
  end
  let tw = te0 + (e + settle) * tclk
  let tr = tw + 56 * tclk
  let v1 = 1e3
  let v2 = -1e3
  meas tran v1 find vd at=$&tw > /dev/null
  meas tran v2 find vd at=$&tr > /dev/null
  let tail = 1e3 * abs(v1 - v2)
  echo "$name = $&tail"
  if tail gt worst
    let worst = tail
  end
  foreach n 20 28 36
    let tw = te0 + (e + $n) * tclk
    let tr = tw + 56 * tclk
    meas tran v1 find vd at=$&tw > /dev/null
    meas tran v2 find vd at=$&tr > /dev/null
    let tn = 1e3 * (v1 - v2)
    echo "case: $name, window $n clocks after the code: $&tn mV"
  end
  let k = k + 1
end
echo "tail_mv = $&worst"
.endc
.end
