code_dc: the DC that the calibration codes add to VOP - VON while the servo holds
.param tclk={1/1.2e6} te0=408.333n
* clock edge k of the logic, as the calib bench's clock source gives it
.func edge(k) {te0 + k * tclk}
* the code step lands on edge 3 of a drive period (8 edges), as in the calibration
.param ehold=163 ec=171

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
XOUT VDD 0 PG NG XA XB lo sa1 lo sa3 lo hib sa1b hib sa3b hib lo lo lo lo lo hib hib hib hib hib drv_out
XPIRA VDD 0 XA PAD_A lo lo lo lo hib hib hib hib pir
XPIRB VDD 0 XB PAD_B lo rb1 lo rb3 hib rb1b hib rb3b pir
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

* codes 0, the servo held from ehold, then (10, 0, 0, 10) at ec, at 3.3 V levels through 1 kOhm as from ls_up
.func up(k) {edge(k)}
.func dn(k) {edge(k) + 5n}
VHI his 0 {vdd}
RHI his hib 1k
VLO los 0 0
RLO los lo 1k
VSA1  sa1s  0 pwl(0 0 {up(ec)} 0 {dn(ec)} {vdd})
VSA1B sa1bs 0 pwl(0 {vdd} {up(ec)} {vdd} {dn(ec)} 0)
VSA3  sa3s  0 pwl(0 0 {up(ec)} 0 {dn(ec)} {vdd})
VSA3B sa3bs 0 pwl(0 {vdd} {up(ec)} {vdd} {dn(ec)} 0)
VRB1  rb1s  0 pwl(0 0 {up(ec)} 0 {dn(ec)} {vdd})
VRB1B rb1bs 0 pwl(0 {vdd} {up(ec)} {vdd} {dn(ec)} 0)
VRB3  rb3s  0 pwl(0 0 {up(ec)} 0 {dn(ec)} {vdd})
VRB3B rb3bs 0 pwl(0 {vdd} {up(ec)} {vdd} {dn(ec)} 0)
VHLD  holds  0 pwl(0 0 {up(ehold)} 0 {dn(ehold)} {vdd})
VHLDB holdbs 0 pwl(0 0 5u {vdd} {up(ehold)} {vdd} {dn(ehold)} 0)
RSA1  sa1s  sa1  1k
RSA1B sa1bs sa1b 1k
RSA3  sa3s  sa3  1k
RSA3B sa3bs sa3b 1k
RRB1  rb1s  rb1  1k
RRB1B rb1bs rb1b 1k
RRB3  rb3s  rb3  1k
RRB3B rb3bs rb3b 1k
RHLD  holds  hold  1k
RHLDB holdbs holdb 1k

.control
set num_threads=1
option rshunt=1e12
save VOP VON
tran 20n 225u 0 50n uic
let vd = v(VOP) - v(VON)
let tclk = 1/1.2e6
let te0 = 408.333e-9
* mean of VOP - VON over the drive period before the hold, and over the period 88 clocks after the codes
let t1 = te0 + 155 * tclk
let t2 = te0 + 163 * tclk
let t3 = te0 + 259 * tclk
let t4 = te0 + 267 * tclk
let m1 = 1e3
let m2 = -1e3
meas tran m1 avg vd from=$&t1 to=$&t2 > /dev/null
meas tran m2 avg vd from=$&t3 to=$&t4 > /dev/null
let code_dc_mv = 1e3 * abs(m2 - m1)
echo "code_dc_mv = $&code_dc_mv"
echo "case: mean of VOP - VON $&m1 V before the hold, $&m2 V at (10, 0, 0, 10) held"
.endc
.end
