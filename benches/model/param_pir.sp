* param_pir: the input ladder's model parameters (kscc_pir): series resistance and shunt capacitance at
* every code, at the drive sine's common modes. A deck body: `python3 -m kscc.modelfit` writes it into its
* run deck after a title and the corner's .include lines ($SIGNOFF_HEADER, $SIGNOFF_NETLIST).
* Fixture: two pir cells at the same code, gates from DC sources at {vdd} or 0 through 50 ohm each (the
*   ls_up output resistance, as benches/ladder.sp), so both see the same operating point in one AC run:
*   XR  X driven by VXR (DC = the common mode, AC 1 V), PAD held by VPR (same DC, AC 0): the current into
*       VPR is the series current, R = Re(1/i(VPR)) (PAD's shunt carries nothing at AC ground)
*   XC  X and PAD driven together by VXC (DC = the common mode, AC 1 V) through 0 V meters: no series
*       current flows, C = Im(i)/(2 pi 150 kHz) is the shunt capacitance of X and PAD together
* Points: 16 codes at 6 common modes, 1.65 V + 1.2 V sin(theta) at theta = (i + 1/2) 30 deg, i = 0..11
*   (the 12 phases give 6 levels, each twice): equal weights average over the sine's phase, exact for
*   anything smooth up to the 11th harmonic. 96 AC runs at 150 kHz, each on its own operating point.
* Record (printed): pir_cm{m} (V) for m = 0..5; pir_r_m{m}_c{code} (ohm), pir_c_m{m}_c{code} (F) and
*   pir_cx_m{m}_c{code} (F), the X end's share of C.
* Corner parameters used: {vdd}.

VDD vdd 0 {vdd}

* gate levels (set per code in .control)
VG0  g0  0 0
VG1  g1  0 0
VG2  g2  0 0
VG3  g3  0 0
VGB0 gb0 0 {vdd}
VGB1 gb1 0 {vdd}
VGB2 gb2 0 {vdd}
VGB3 gb3 0 {vdd}

* ladder XR: series resistance
XR vdd 0 xr pr rr0 rr1 rr2 rr3 rrb0 rrb1 rrb2 rrb3 pir
RR0  g0  rr0  50
RR1  g1  rr1  50
RR2  g2  rr2  50
RR3  g3  rr3  50
RRB0 gb0 rrb0 50
RRB1 gb1 rrb1 50
RRB2 gb2 rrb2 50
RRB3 gb3 rrb3 50
VXR xr 0 dc 1.65 ac 1
VPR pr 0 dc 1.65 ac 0

* ladder XC: shunt capacitance
XC vdd 0 xc pc rc0 rc1 rc2 rc3 rcb0 rcb1 rcb2 rcb3 pir
RC0  g0  rc0  50
RC1  g1  rc1  50
RC2  g2  rc2  50
RC3  g3  rc3  50
RCB0 gb0 rcb0 50
RCB1 gb1 rcb1 50
RCB2 gb2 rcb2 50
RCB3 gb3 rcb3 50
VXC cs 0 dc 1.65 ac 1
VSX cs xc 0
VSP cs pc 0

.control
set num_threads=1
op
let vd = v(vdd)
set vdv = "$&vd"
destroy all
let m = 0
foreach cm 0.49089 0.80147 1.33942 1.96058 2.49853 2.80911
  set ms = "$&m"
  let pir_cm{$ms} = $cm
  print pir_cm{$ms}
  alter VXR dc = $cm
  alter VPR dc = $cm
  alter VXC dc = $cm
  let code = 0
  while code le 15
    set cs = "$&code"
    foreach k 0 1 2 3
      let b = floor(code/2^$k) - 2*floor(code/2^($k+1))
      let hi = b*$vdv
      let lo = (1-b)*$vdv
      alter VG$k dc = $&hi
      alter VGB$k dc = $&lo
    end
    ac lin 1 150k 150k
    let pir_r_m{$ms}_c{$cs} = real(1/i(VPR))
    let pir_c_m{$ms}_c{$cs} = imag(i(VSX) + i(VSP))/(2*pi*150e3)
    let pir_cx_m{$ms}_c{$cs} = imag(i(VSX))/(2*pi*150e3)
    print pir_r_m{$ms}_c{$cs} pir_c_m{$ms}_c{$cs} pir_cx_m{$ms}_c{$cs}
    destroy all
    let code = code + 1
  end
  let m = m + 1
end
.endc
.end
