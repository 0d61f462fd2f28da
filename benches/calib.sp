calib: the whole channel on transistors, calibrating with the logic in d_cosim
* Measures, on one run: the 40 fF touch response of a matched panel at codes 0 (reference); the offset
* with the 12 % mismatch in, before calibration; the calibration itself (the product logic kscc_cal in
* Icarus through d_cosim, held in reset by the bench sequencer until the mismatch is in); then the
* offset after calibration and the touch response at the calibrated codes.
* Rows: offset (calib.offset_peak_v, every corner), main_cut (calib.cut_db, tt), main_touch
* (calib.touch_ratio, every corner), each at heavy = 1 and 2. Own figures: offset_before_v,
* touch_ref_mv, touch_after_mv, cal_time_ms, code_sa, code_sb, code_ra, code_rb.
* Figures come from `python3 -m kscc.post calib` on calib.dat: whole-period I/Q phasors of VOP - VON
* against VDRV in the sequencer's windows (offset = 150 kHz amplitude, peak; touch = |phasor with touch -
* phasor without|; cut = 20 log10(before / after)).
* Panel (review finding R2): per side Rp = 1380 ohm from the pad to the electrode node, Cp = 280 pF to
* ground there; the 12 % (33.6 pF, on electrode A for heavy = 1, B for heavy = 2) and the 40 fF touch
* (electrode A) sit at the electrode node behind Rp, each through a bench switch of 5 ohm.
* Sources: supplies through 0.5 ohm, IREF 10 uA with 10 MOhm across it, drive sine through 50 ohm, the
* 1.2 MHz clock as a 0..vddl sinusoidal oscillator output through 100 ohm, squared by the logic's input
* bridge at vddl/2 (a pulse source's four breakpoints a cycle cut the time step and doubled the run
* time); it starts at 0 V (phase -90 deg), not at the bridge's threshold, where it chattered for its first
* 200 ns and gave the sequencer a few spurious clocks; logic outputs through dac_bridges (2 ns edges) and 500 ohm into the level shifters.
* Corner parameters: {vdd}, {vddl}, {heavy}.
* Time step: ngspice lowers trtol to 1 when XSPICE devices are present; here they are all digital or
* bridges, so `set xtrtol` restores most of the analog default (in a 60 us run at tt: 4276 time points
* against 6712 with trtol 1).
* Tolerances: the configuration's (reltol 1e-4, the kit's defaults otherwise). Looser ones (abstol 100 pA,
* vntol 10 uV, chgtol 0.1 pC) took 32251 Newton iterations for the first 260 us at tt against 58311, but
* stopped the ss_cold start-up at 13 us and an ff_hot run at 1.06 ms with "timestep too small" (scratch
* runs and a CI run of this deck); reltol 2e-4, or a 200 ns step limit with xtrtol 15, stopped at tt.
* Solver: KLU (`.option klu`): 33 min against 39 min for the same run side by side with the default
* sparse solver. Neither solver alone kept the runs going: with one output inverter straight on each
* level-shifter latch node, the sparse solver stopped two tt runs (heavy = 2) and KLU an ss_cold run with
* "timestep too small; cause unrecorded", each 10..25 ns after a logic edge; with ls_up's pre-drivers back
* every run went through (doc/failures.md). The block benches keep the default solver.
* Power-up: the run starts from zero (uic) and both supplies ramp up in 5 us, so every latch takes its
* designed power-up state; the first measurement window opens at 133 us (20 drive periods), after the
* CA's DC servo has settled (75..103 us from power-up with 1.6 V of driver DC, benches/stab_servo.sp).
* The logic image: `make rtl` builds build/rtl/calib_top.vvp; the run links it into its folder.
.include ../spice/channel.spice
.option klu
.param heavy=1

* supplies and references
VDD vdd_s 0 pwl(0 0 5u {vdd})
RVDD vdd_s vdd 0.5
VDDL vddl_s 0 pwl(0 0 5u {vddl})
RVDDL vddl_s vddl 0.5
IREF vdd iref 10u
RIREF vdd iref 10Meg
VDRV vdrv_s 0 sin(1.65 1.2 150k 0 0 0)
RDRV vdrv_s vdrv 50
VCLK clk_s 0 sin({vddl/2} {vddl/2} 1.2Meg 200n 0 -90)
RCLK clk_s clk 100
CCLK clk 0 10f

* the channel
X1 vdd vddl 0 iref vdrv pad_a pad_b vop von ha hb
+ lsa0 lsa1 lsa2 lsa3 lsa4 lsb0 lsb1 lsb2 lsb3 lsb4 lra0 lra1 lra2 lra3 lrb0 lrb1 lrb2 lrb3
+ lpkrst lpksel lcmpclk lhold lcmp channel

* panel: electrode A and B, mismatch and touch behind Rp through bench switches
RPA pad_a ea 1380
CPA ea 0 280p
RPB pad_b eb 1380
CPB eb 0 280p
SMA ea ma mis_a 0 benchsw
CMA ma 0 33.6p
SMB eb mb mis_b 0 benchsw
CMB mb 0 33.6p
STA ea ta touch 0 benchsw
CTA ta 0 40f
EMA mis_a 0 mis 0 {heavy == 1 ? 1 : 0}
EMB mis_b 0 mis 0 {heavy == 2 ? 1 : 0}
.model benchsw sw vt=0.6 vh=0.05 ron=5 roff=1e12

* logic: kscc_cal with the bench sequencer, in Icarus
AIN [clk lcmp] [dclk dcmp] tologic
* one threshold, no unknown band: a slow edge through an unknown band would clock the logic twice
.model tologic adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1n fall_delay=1n
ALOG [dclk dcmp]
+ [dsa4 dsa3 dsa2 dsa1 dsa0 dsb4 dsb3 dsb2 dsb1 dsb0 dra3 dra2 dra1 dra0 drb3 drb2 drb1 drb0
+  dpkrst dpksel dcmpclk dhold ddone drstn dmis dtouch dwin2 dwin1 dwin0 dfin derr] calib
.model calib d_cosim simulation="ivlng" sim_args=["calib_top.vvp"]
AOUT [dsa0 dsa1 dsa2 dsa3 dsa4 dsb0 dsb1 dsb2 dsb3 dsb4 dra0 dra1 dra2 dra3 drb0 drb1 drb2 drb3
+     dpkrst dpksel dcmpclk dhold]
+    [sa0 sa1 sa2 sa3 sa4 sb0 sb1 sb2 sb3 sb4 ra0 ra1 ra2 ra3 rb0 rb1 rb2 rb3 pkrst pksel cmpclk hold] fromlogic
ASEQ [ddone drstn dmis dtouch dwin0 dwin1 dwin2 dfin derr] [done rstn mis touch win0 win1 win2 fin err] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vddl} out_undef=0 t_rise=2n t_fall=2n
R0 sa0 lsa0 500
R1 sa1 lsa1 500
R2 sa2 lsa2 500
R3 sa3 lsa3 500
R4 sa4 lsa4 500
R5 sb0 lsb0 500
R6 sb1 lsb1 500
R7 sb2 lsb2 500
R8 sb3 lsb3 500
R9 sb4 lsb4 500
R10 ra0 lra0 500
R11 ra1 lra1 500
R12 ra2 lra2 500
R13 ra3 lra3 500
R14 rb0 lrb0 500
R15 rb1 lrb1 500
R16 rb2 lrb2 500
R17 rb3 lrb3 500
R18 pkrst lpkrst 500
R19 pksel lpksel 500
R20 cmpclk lcmpclk 500
R21 hold lhold 500
RLD1 done 0 1Meg
RLD2 fin 0 1Meg
RLD3 err 0 1Meg

.control
set num_threads=1
set xtrtol=7
shell ln -sf $ROOT/build/rtl/calib_top.vvp calib_top.vvp
save v(vdrv) v(vop) v(von) v(win0) v(win1) v(win2) v(rstn) v(done) v(fin) v(err)
+ v(sa0) v(sa1) v(sa2) v(sa3) v(sa4) v(sb0) v(sb1) v(sb2) v(sb3) v(sb4)
+ v(ra0) v(ra1) v(ra2) v(ra3) v(rb0) v(rb1) v(rb2) v(rb3) v(ha) v(hb)
stop when v(fin) > 0.6
* 50 ns step limit: with 100 ns, runs with B heavy stopped ("timestep too small") 8 us after a check slot's code change
tran 100n 9m 0 50n uic
* the run stops when the sequencer's fin rises: write the record as simulated (the post script
* resamples it), buses and windows as integers (logic threshold 0.5 V)
let vd = v(vop) - v(von)
let win = (v(win0) gt 0.5) + 2 * (v(win1) gt 0.5) + 4 * (v(win2) gt 0.5)
let sa = (v(sa0) gt 0.5) + 2 * (v(sa1) gt 0.5) + 4 * (v(sa2) gt 0.5) + 8 * (v(sa3) gt 0.5) + 16 * (v(sa4) gt 0.5)
let sb = (v(sb0) gt 0.5) + 2 * (v(sb1) gt 0.5) + 4 * (v(sb2) gt 0.5) + 8 * (v(sb3) gt 0.5) + 16 * (v(sb4) gt 0.5)
let ra = (v(ra0) gt 0.5) + 2 * (v(ra1) gt 0.5) + 4 * (v(ra2) gt 0.5) + 8 * (v(ra3) gt 0.5)
let rb = (v(rb0) gt 0.5) + 2 * (v(rb1) gt 0.5) + 4 * (v(rb2) gt 0.5) + 8 * (v(rb3) gt 0.5)
wrdata calib.dat v(vdrv) vd win v(rstn) v(done) sa sb ra rb v(ha) v(hb) v(err)
.endc
.end
