tail: the DC tail of a code step at the detector's window start, servo held, slot timing
.param tclk={1/1.2e6} te0=408.333n
* clock edge k of the logic, as the calib bench's clock source gives it
.func edge(k) {te0 + k * tclk}
* slot timing: a code step lands on edge 3 of a drive period (8 edges), the window opens settle edges later
.param ehold=163 ec0=171 ea=235 eb=331 ec=427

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
XPIRA VDD 0 XA PAD_A lo lo lo lo hib hib hib hib pir
XPIRB VDD 0 XB PAD_B rb0 rb1 lo rb3 rb0b rb1b hib rb3b pir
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

* codes at 3.3 V levels through 1 kOhm, as from ls_up: (0, 0, 0, 0), then (5, 0, 0, 9) at ec0, a coarse
* step of s_a to 9 at ea, one LSB of s_a to 10 at eb, one LSB of r_b to 10 at ec; the servo held from ehold
.func up(k) {edge(k)}
.func dn(k) {edge(k) + 5n}
VHI his 0 {vdd}
RHI his hib 1k
VLO los 0 0
RLO los lo 1k
VSA0  sa0s  0 pwl(0 0 {up(ec0)} 0 {dn(ec0)} {vdd} {up(eb)} {vdd} {dn(eb)} 0)
VSA0B sa0bs 0 pwl(0 {vdd} {up(ec0)} {vdd} {dn(ec0)} 0 {up(eb)} 0 {dn(eb)} {vdd})
VSA1  sa1s  0 pwl(0 0 {up(eb)} 0 {dn(eb)} {vdd})
VSA1B sa1bs 0 pwl(0 {vdd} {up(eb)} {vdd} {dn(eb)} 0)
VSA2  sa2s  0 pwl(0 0 {up(ec0)} 0 {dn(ec0)} {vdd} {up(ea)} {vdd} {dn(ea)} 0)
VSA2B sa2bs 0 pwl(0 {vdd} {up(ec0)} {vdd} {dn(ec0)} 0 {up(ea)} 0 {dn(ea)} {vdd})
VSA3  sa3s  0 pwl(0 0 {up(ea)} 0 {dn(ea)} {vdd})
VSA3B sa3bs 0 pwl(0 {vdd} {up(ea)} {vdd} {dn(ea)} 0)
VRB0  rb0s  0 pwl(0 0 {up(ec0)} 0 {dn(ec0)} {vdd} {up(ec)} {vdd} {dn(ec)} 0)
VRB0B rb0bs 0 pwl(0 {vdd} {up(ec0)} {vdd} {dn(ec0)} 0 {up(ec)} 0 {dn(ec)} {vdd})
VRB1  rb1s  0 pwl(0 0 {up(ec)} 0 {dn(ec)} {vdd})
VRB1B rb1bs 0 pwl(0 {vdd} {up(ec)} {vdd} {dn(ec)} 0)
VRB3  rb3s  0 pwl(0 0 {up(ec0)} 0 {dn(ec0)} {vdd})
VRB3B rb3bs 0 pwl(0 {vdd} {up(ec0)} {vdd} {dn(ec0)} 0)
VHLD  holds  0 pwl(0 0 {up(ehold)} 0 {dn(ehold)} {vdd})
VHLDB holdbs 0 pwl(0 0 5u {vdd} {up(ehold)} {vdd} {dn(ehold)} 0)
RSA0  sa0s  sa0  1k
RSA0B sa0bs sa0b 1k
RSA1  sa1s  sa1  1k
RSA1B sa1bs sa1b 1k
RSA2  sa2s  sa2  1k
RSA2B sa2bs sa2b 1k
RSA3  sa3s  sa3  1k
RSA3B sa3bs sa3b 1k
RRB0  rb0s  rb0  1k
RRB0B rb0bs rb0b 1k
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
tran 20n 437u 0 50n uic
let vd = v(VOP) - v(VON)
let tclk = 1/1.2e6
let te0 = 408.333e-9
* window start: settle clocks after the code, as rtl/kscc_cal.sv's pk_rst (T_RST - 1), 8 more after a coarse step
let e = 235
let worst = 0
foreach name tail_coarse_mv tail_step_s_mv tail_step_r_mv
  let settle = 28
  if e = 235
    let settle = 36
  end
  * tail: VOP - VON at the window start less the same phase 7 drive periods later, codes still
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
  * the same at other settling times, for the slot's sizing
  foreach n 20 22 24 28 32 36
    let tw = te0 + (e + $n) * tclk
    let tr = tw + 56 * tclk
    meas tran v1 find vd at=$&tw > /dev/null
    meas tran v2 find vd at=$&tr > /dev/null
    let tn = 1e3 * (v1 - v2)
    echo "case: $name, window $n clocks after the code: $&tn mV"
  end
  let e = e + 96
end
echo "tail_mv = $&worst"
* DC that the codes add while the servo holds: the period before the hold against the last
let t1 = te0 + 155 * tclk
let t2 = te0 + 163 * tclk
let t3 = te0 + 515 * tclk
let t4 = te0 + 523 * tclk
let m1 = 1e3
let m2 = -1e3
meas tran m1 avg vd from=$&t1 to=$&t2 > /dev/null
meas tran m2 avg vd from=$&t3 to=$&t4 > /dev/null
let code_dc_mv = 1e3 * abs(m2 - m1)
echo "code_dc_mv = $&code_dc_mv"
echo "case: mean of VOP - VON $&m1 V before the hold, $&m2 V at (10, 0, 0, 10) held"
.endc
.end
