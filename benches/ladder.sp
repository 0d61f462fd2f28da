ladder: pir step resistance, monotonicity and switch capacitance against code over the whole common mode
* What it measures: one pir at each of the 16 codes at every common mode from 0.45 V to 2.85 V in 0.1 V
* steps (25 points: the TG's resistance peaks between the three drive levels, e.g. near 2.05 V at
* ss_cold, so three CMs are not enough). At each point a +300 uA and a -300 uA test current run through
* the ladder, R = dV/dI between X and PAD with the current read on a sense source in series with X.
* Figures (each printed value is judged):
*   step_ohm       smallest, then largest step R(code+1) - R(code) over all codes and CMs
*                  (rows ladder_step, ladder_step_mismatch: 14..26 ohm)
*   monotonic      1 if every step at every CM is positive (row ladder_monotonic)
*   dc_switch_pf   own figure: 150 kHz AC, X and PAD driven together from the CM source through 10 kOhm
*                  each; effective shunt capacitance C = Im(I/V)/(2 pi f) at X and PAD together; largest
*                  over CMs of (max - min over codes), in pF (design review R6: at most 0.3 pF)
*   step_min_cm_v  own figure: the CM where the smallest step occurs, in V
* Data: ladder.dat (wrdata, x y pairs, one row a point): the CM (V), the code and R(code) (ohm) at each
*   of the 25 x 16 points, as measured for step_ohm (python3 -m kscc.datasheet plots it).
* Loads and sources: the test current comes from two current sources (into X, out of PAD), the CM is
* held by the CM source through 10 kOhm on each side (their shunt current is excluded, the ladder
* current is measured); the gates R0..R3, RB0..RB3 are driven from sources at {vdd} or 0 through
* 50 ohm (the ls_up output resistance).
* Corner parameters used: {vdd}.
* Runs about 800 operating points and 400 AC points of one small cell.

VDD vdd 0 {vdd}
XP vdd 0 xl pad r0 r1 r2 r3 rb0 rb1 rb2 rb3 pir

* gate drives, 50 ohm each
VG0  g0  0 0
VG1  g1  0 0
VG2  g2  0 0
VG3  g3  0 0
VGB0 gb0 0 {vdd}
VGB1 gb1 0 {vdd}
VGB2 gb2 0 {vdd}
VGB3 gb3 0 {vdd}
RG0  g0  r0  50
RG1  g1  r1  50
RG2  g2  r2  50
RG3  g3  r3  50
RGB0 gb0 rb0 50
RGB1 gb1 rb1 50
RGB2 gb2 rb2 50
RGB3 gb3 rb3 50

* common mode through 10 kOhm per side, with sense sources for the AC current
VCM  cms 0 dc 1.65 ac 1
VSX  cms cx 0
VSP  cms cp 0
RCX  cx x   10k
RCP  cp pad 10k
* test current: into X, out of PAD; the ladder current is read on VSL
ITX  0   x  dc 0
ITP  pad 0  dc 0
VSL  x   xl 0

.control
set num_threads=1
option noacct
* R at every point for ladder.dat, kept in the constants plot (it outlives `destroy all`)
let lad_cm = vector(400)
let lad_code = vector(400)
let lad_r = vector(400)
set li = 0
op
let vd = v(vdd)
set vdv = $&vd
set smin = 1e9
set smax = -1e9
set cmmin = 0
set mono = 1
set dcmax = 0
let cm = 0.45
set cmv = $&cm
while $cmv le 2.8501
  alter VCM dc = $cmv
  set rprev = 0
  set cmin = 1e9
  set cmax = -1e9
  let code = 0
  set codev = 0
  while $codev le 15
    let b0 = $codev - 2*floor($codev/2)
    let b1 = floor($codev/2) - 2*floor($codev/4)
    let b2 = floor($codev/4) - 2*floor($codev/8)
    let b3 = floor($codev/8)
    let g0v = b0*$vdv
    let g1v = b1*$vdv
    let g2v = b2*$vdv
    let g3v = b3*$vdv
    let h0v = (1-b0)*$vdv
    let h1v = (1-b1)*$vdv
    let h2v = (1-b2)*$vdv
    let h3v = (1-b3)*$vdv
    alter VG0 dc = $&g0v
    alter VG1 dc = $&g1v
    alter VG2 dc = $&g2v
    alter VG3 dc = $&g3v
    alter VGB0 dc = $&h0v
    alter VGB1 dc = $&h1v
    alter VGB2 dc = $&h2v
    alter VGB3 dc = $&h3v
* +300 uA
    alter ITX dc = 300u
    alter ITP dc = 300u
    op
    let vp = v(xl) - v(pad)
    let ip = i(vsl)
    set vpv = $&vp
    set ipv = $&ip
* -300 uA
    alter ITX dc = -300u
    alter ITP dc = -300u
    op
    let rc = ($vpv - (v(xl) - v(pad))) / ($ipv - i(vsl))
    set rcv = $&rc
    let const.lad_cm[$li] = $cmv
    let const.lad_code[$li] = $codev
    let const.lad_r[$li] = $rcv
    let lin = $li + 1
    set li = $&lin
* 150 kHz effective shunt capacitance at zero test current, in fF (keeps 0.01 fF in a 6-digit variable)
    alter ITX dc = 0
    alter ITP dc = 0
    ac lin 1 150k 150k
    let cf = imag((i(vsx) + i(vsp)) / v(xl)) / (2*pi*150e3) * 1e15
    let cfr = real(cf)
    set cfv = $&cfr
    if $cfv < $cmin
      set cmin = $cfv
    end
    if $cfv > $cmax
      set cmax = $cfv
    end
    if $codev > 0
      let st = $rcv - $rprev
      set stv = $&st
      if $stv < $smin
        set smin = $stv
        set cmmin = $cmv
      end
      if $stv > $smax
        set smax = $stv
      end
      if $stv le 0
        set mono = 0
      end
    end
    set rprev = $rcv
    destroy all
    let code = $codev + 1
    set codev = $&code
  end
  let dcs = $cmax - $cmin
  if $&dcs > $dcmax
    set dcmax = $&dcs
  end
  let cm = $cmv + 0.1
  set cmv = $&cm
end
echo "step_ohm = $smin"
echo "step_ohm = $smax"
echo "monotonic = $mono"
let dcpf = $dcmax / 1000
echo "dc_switch_pf = $&dcpf"
echo "step_min_cm_v = $cmmin"
setplot new
let cm_v = const.lad_cm
let code_n = const.lad_code
let r_ohm = const.lad_r
wrdata ladder.dat cm_v code_n r_ohm
.endc
.end
