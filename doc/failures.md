# Design failures met on the way

Each note: date, block, symptom with its figure, cause, fix, and the run that shows the fix. All runs are
schematic simulations (ngspice 45, IHP SG13G2 kit models) unless a note says otherwise.

## 2026-12-20, ca: folding current and power high
Symptom: the folding branch current came out 75 uA where 60 uA was sized, and the CA drew 2.18 mW at high
input CM (scratch DC sweep at tt). Cause: the L = 1 um NMOS bias mirror ran 16 % high from channel-length
modulation, its copy at 2.35 V against the diode's 0.78 V. Fix: L = 2 um for that mirror family and new
ratios. Run: the same DC sweep at tt, ss_cold, ff_hot (branches 73..76 uA at every input CM).

## 2026-12-20, ca: differential loop gain low
Symptom: loop gain at 150 kHz 4.8..5.7 at tt (`signoff sim signoff/kumselfcapcal.toml stab_ca --corner tt`),
budget 6. Cause: 2 x 200 kOhm CMFB sense resistors and 5 pF output capacitors loaded the output to about
100 kOhm against the 55 kOhm feedback path. Fix: 1 MOhm sense resistors with 0.3 pF across them, 0.6 pF
output capacitors, wider input pairs and a 17-unit tail: 6.70..7.84 at tt (same command). At ff_hot it is
5.94 at input CM 0.45 V, r = 0: still short of the budget of 6 (no locked row; see signoff/pending).

## 2026-12-20, ca: output CM ripple, and a phase margin read too high by voltage injection
Symptom: 16.1 mV of output CM ripple at tt (`signoff sim ... ca_cm --corner tt`) with 1.6 mS of CM control;
after the fix, voltage injection alone at CMO/CMI read 99..125 deg of CMFB phase margin where double
injection read 64..99 deg. Cause: too little CM control gain; the CMO diode (about 14 kOhm) is not small
against the gate load (about 32 kOhm at 20 MHz), so a plain voltage injection is wrong there. Fix: CMFB
mirror ratio 2/3 (ripple 8.86 mV); stab_cmfb reports double injection (`signoff sim ... stab_cmfb`).

## 2026-12-20, drv_out/drv_ota: quiescent current high
Symptom: 58 uA per output at code 0 (target about 30, budget 50; scratch DC run at tt). Cause: DIBL of the
L = 0.5 um NMOS: the replica sat at VDS 0.65 V, the outputs at 1.65 V. Fix: NMOS output units and the
class-AB replica devices at L = 1 um, replicas of 24 units: 22..38 uA per output over VDRV 0.45..2.85 V,
codes 0 and 31, all three corners (scratch DC runs).

## 2026-12-20, stab_drv: operating points lost at ss_cold
Symptom: NaN or -999 phase margins at VDRV 0.65..1.05 V at ss_cold. Cause: the two loops' high DC gain, and
a `reset` before each point that restarted the operating point from zero. Fix: walk VDRV to each level by
DC sweeps, no reset: 15 of 15 levels converge at ss_cold (scratch sweep), and
`signoff sim signoff/kumselfcapcal.toml stab_drv --corner ss_cold` gives all six points.

## 2026-12-20, magdet: hold lost at the role swap, then charge injection
Symptom: HA fell 10 mV when PK_SEL changed; after the first fix it still stepped -5.5 mV when its switch
opened (magdet bench at tt). Cause: the newly selected switch closed before the old one opened and joined
the two hold capacitors; then the charge of a 2 um / 1 um switch. Fix: break-before-make gate drive (two
cross-coupled NOR gates), a minimum-size switch with a half-size dummy on the hold side: droop
0.3..0.5 mV over two slots at every corner (`signoff sim ... magdet --corner ff_hot`: 0.48 mV).

## 2026-12-20, comp: offset too large
Symptom: sigma 2.9 mV (3 sigma 8.8 mV against 5 mV) over 20 fixed-seed samples at tt (scratch mismatch run).
Cause: a strong 8 um / 0.45 um tail fires the latch before the input pair has built up its difference.
Fix: a weak 1 um / 2 um tail: sigma 0.80 mV over 20 samples at CM 0.6 V, 0.85 mV over 10 at 1.5 V.

## 2026-12-20, calib bench: no operating point with the logic in d_cosim
Symptom: `signoff sim signoff/kumselfcapcal.toml calib --corner tt --at heavy=1` stopped with "Transient op
failed, timestep too small" (singular matrix at nodes inside the ladders' rppd units). Cause: at the
operating point the logic's outputs are unknown, the dac_bridges gave half the logic supply, and the level
shifters and latches had no defined state. Fix: out_undef = 0 on the bridges and a start from zero with both
supplies ramping up in 5 us (uic): every latch takes its designed power-up state.

## 2026-12-20, calib bench: logic clocked twice a cycle, and slow runs
Symptom: the sequencer's first window opened at 23.5 us where 40 us was meant (a 90 us scratch run of the
calib deck at tt), and 60 us of the run took 3 minutes (6712 time points). Cause: the clock bridge had an
unknown band (0.45..0.55 V): 0 -> X -> 1 is two rising edges in Verilog; and ngspice lowers trtol to 1 when
XSPICE devices are present, while the clock's pulse edges were breakpoints, four a cycle. Fix: one
threshold at vddl/2, `set xtrtol=7`, and a sinusoidal 1.2 MHz clock source squared by the bridge: 2301
time points for the same 60 us (scratch run).

## 2026-12-20, calib bench: looser simulator tolerances stop the run
Symptom: a calib run at tt took 47 minutes on one core (`signoff sim signoff/kumselfcapcal.toml calib
--corner tt --at heavy=1`), over the 20 minutes planned. Looser tolerances cut the Newton iterations of the
first 260 us from 58311 to 32251 (abstol 100 pA, vntol 10 uV, chgtol 0.1 pC; scratch runs of the deck at
tt), but the ss_cold start-up then stopped at 13 us and an ff_hot run at 1.06 ms with "timestep too small"
(CI run), and so did each of the three alone at ss_cold; reltol 1e-3 or 2e-4, or a 200 ns step limit, stopped
at tt. Cause: not isolated; in the reltol 1e-3 run the ladders' rppd units (r3_cmc) left their valid range
(OSDI vmax warnings) before the stop. Fix: none found yet; the deck keeps the configuration's tolerances and the bench's time-out is
set from the measured run time (README); cutting simulated devices is on signoff/pending.

## 2026-12-20, power, noise and CA benches: no operating point with the detector attached
Symptom: `signoff run` voided the power bench ("Transient op failed, timestep too small") where an earlier
`signoff sim ... power --corner tt` had converged; stab_cmfb and ca_cm fell back to transient operating
points or stopped once the real detector loaded the CA. Cause: the detector's hold capacitors sit behind
open switches with no DC path, and the level shifters and latches are bistable, so the whole-channel DC
operating point depends on the solver's path. Fix: the power bench starts from zero with 5 us supply
ramps (uic), as the calib bench does; the noise and CA benches set rshunt = 1 TOhm. All three ran in the
CI run. A DC path on the holds in magdet itself would be the fix at the block; not done yet.

## 2026-12-21, drv_ota: CM sense loaded the CA's virtual ground (design review R24)
Symptom: ca_loop_gain 4.60 at ff_hot (CI run of the first cut), budget 6. Cause: the CM sense averaged XA and
XB through 2 x 10 kOhm rppd, a 20 kOhm load across the CA's differential virtual ground beside the panel's
3.9 kOhm, about 14 % of the feedback factor. Fix: each sense device of drv_ota's input pairs split in two
halves gated by XA and XB (no resistor between them). Run: `signoff sim signoff/kumselfcapcal.toml stab_ca
--corner ff_hot`: 5.64 (5.94 with the lighter detector below); stab_drv at tt: PM 54.4 deg, 33.3 dB.

## 2026-12-21, magdet: the written hold crept after the strobe (design review R23)
Symptom: the written hold rose 2.94 mV between its strobe and the slot end (2.47 / 3.49 mV at ss_cold /
ff_hot), and a best held to its slot end read 2.74 mV above an equal trial at the trial's strobe (magdet
bench in slot timing, differential peak 0.1 V, `signoff sim signoff/kumselfcapcal.toml magdet --corner tt`).
Cause: the written hold stayed on the follower until PK_SEL toggled at the slot end, two clocks after the
strobe; the follower ends in subthreshold and creeps. Fix: a latch in magdet, set by PK_RST and cleared by
CMP_CLK, closes the written hold's switch only from the reset to the strobe. Run: the same bench: creep
-0.08 mV, equal comparison 0.58 mV at tt (0.56..0.59 mV at the three corners).

## 2026-12-21, magdet: 1 MOhm difference-amplifier networks unstable
Symptom: 32 deg of phase margin in the difference amplifiers once their inputs were raised to 1 MOhm (scratch
loop-gain runs, injection at the amplifier output). Cause: about 94 fF per end per MOhm of rppd put a 1.8 MHz
pole in the feedback factor. Fix: 0.25 pF cmim across each feedback resistor. Run: the same scratch runs,
87..91 deg at every corner.

## 2026-12-21, magdet and comp: charge on the holds at the strobe
Symptom: a -0.51..-0.55 mV step on the written hold when its switch opened, and +0.5..+1.1 mV on the holds at
each strobe (droop 1.30 mV at ff_hot; scratch runs and the magdet bench). Cause: the half-size dummy took back
too little channel charge; comp's tail node floated while CLK was low and dumped its charge through the pair.
Fix: a 0.75 um dummy; the tail node reset to VSS with comp's other nodes. Run: magdet bench at the three
corners: step -0.08 mV, droop -0.006..-0.019 mV.

## 2026-12-21, ls_up: pull-ups as strong as the pull-down (design review R27)
Symptom: 78..114 uA of pull-up against 112..137 uA of pull-down (scratch operating points at ss_cold and at
slow NMOS / fast PMOS, -20 C, 3.465 V, vddl 1.08 V), where the comment claimed 10:1. Fix: 1 um / 8 um pull-ups,
10..14 uA. Run: `signoff sim signoff/kumselfcapcal.toml ls_up --corner C` at the three corners: every edge
flips, delay at most 30.5 ns into 2.6 pF (after the output-inverter change below), power-up state right.

## 2026-12-21, calib bench: touch reference caught a switching spike (design review R16)
Symptom: the two heavy runs at tt, identical up to the mismatch switch, read the touch reference 1.80 and
1.66 mV (first-cut CI run), taken for numerical scatter. Cause: the sequencer closed window 2 on the same
clock edge that switched the 33.6 pF mismatch on, and window 1 (and 4) on the edge that switched the touch;
the post script's last 50 ns sample of a window caught the switching spike of the panel (a 1 V step for a
few ns is several mV in a two-period phasor). Also the clock sine started at the logic bridge's threshold and
chattered: the windows opened at 36 us, not 40 us. Fix: every switch one clock after the window it follows;
the clock sine starts at 0 V. Run: `signoff sim signoff/kumselfcapcal.toml calib --corner tt --at heavy=1,2`:
touch reference 1.817 mV in both runs (scatter 0.0 %), window 1 opens at 40.45 us.

## 2026-12-21, calib post script: two-period windows read over one period (design review R25)
Symptom: a two-period window resampled to 50 ns spans 266 samples, 13.30 us = 1.995 periods, and
whole_periods() took floor(1.995) = 1 period. Cause: a window read off a sampled record can come out one
sample short of its true span. Fix: the period count allows one sample. Run: `make pytest`
(test_window_one_sample_short_still_counts_its_periods: 266 and 267 samples give 2 periods, 200 give 1).

## 2026-12-21, comp: a reset device on the tail node stopped a calibration run
Symptom: `signoff sim signoff/kumselfcapcal.toml calib --corner tt --at heavy=1,2` stopped the heavy = 2 run
at 1.03 ms with "timestep too small", at the falling edge of CMP_CLK (comp's reset), after about 26 strobes;
the heavy = 1 run finished. Cause: not isolated; the one new element at that edge was a reset NMOS on
comp's tail node T, added so that a strobe leaves no charge on the holds (T pulled from near VDD to VSS
while the pair's gates sit at 0.7 V on 3 pF). Fix: the tail node floats in reset again, as in the first
cut's comparator, which had run every calibration; the hold rows stay met (magdet bench at the three
corners: droop +0.57..+1.30 mV, creep +0.49..+1.02 mV, equal comparison +0.75..+0.97 mV, all within 2 mV).
Run: the calibration runs of this round (README).

## 2026-12-21, ca: the driver's differential DC had no path but RFB (design review R10, R19)
Symptom: thd_ca_guard_mismatch 0.84..1.59 V over 5 samples at tt against a 1 V guard (first-cut CI run): 1..4 uA
of DC between the driver outputs (PMOS and NMOS halves of the weak-inversion units mismatch) flowed through
RFB = 200 kOhm. Cause: nothing held XA - XB at DC but RFB. Fix: a differential DC servo in ca (gates on VOP,
VON; an integrator on 12 pF; long-L current sources on XA, XB, +-9.9 uA), crossing 6..8 kHz. Run: `signoff sim
signoff/kumselfcapcal.toml thd --samples 5`: 0.53..0.71 V; ca_dc 11..16 mV at the corners, 3.6..28 mV over 5
samples; stab_servo: 80..81 deg, DC loop gain 287..341, 0.8..1.5 % of the CA's transimpedance at 150 kHz.

## 2026-12-21, ca: the servo's first sense stage could freeze with the outputs at a rail
Symptom: a DC sweep at tt with the servo driven past its range (VDRV 0.45 V, 12 uA of bench load) gave
VOP - VON = 3.2 V with the servo pulling the wrong way, and a transient from that point drifted off: a
fallback solution, not a state of the circuit. Cause (by analysis): the sense pair was loaded by diodes at
VDD - 1.05 V and switched off with VOP above about 2.9 V, so the loop could stick with the outputs railed.
Fix: the sense pair folded into PMOS cascodes on PC. Run: stab_servo's range and settling rows at the three
corners (9.90..9.92 uA; settled in 75..103 us from power-up).

## 2026-12-21, stab_ca: loop gain read high with the servo live, phase read a turn off
Symptom: lg150 6.00 with the servo live against 5.62 with it frozen (ff_hot, input CM 0.45 V, r = 0), and
pm_deg read 459 deg. Cause: broken at FA/FB alone, the servo's loop stays closed around the open amplifier;
the phase unwrap starts at 10 kHz, where the servo turns the phase by a full turn. Fix: the bench freezes the
servo's integrator for AC with 1 uF; margins read modulo 360 deg. Run: `signoff sim ... stab_ca` at the three
corners.

## 2026-12-21, ca: loop gain at 150 kHz short at ff_hot (design review R11)
Symptom: lg150 5.62 at ff_hot against the budget of 6, with the driver's CM-sense resistors gone (input CM
0.45 V, where the P pair alone conducts and hot PMOS gm/ID tops out at 21). Tried (scratch stab_ca runs at
ff_hot): output load capacitors removed 5.74; CMFB sense 2 MOhm 5.72; bias +12 % 6.15. Fix: the CA's bias
+15 % (tail 216 uA): 6.29, and 6.62 with the detector's 1 MOhm inputs (`signoff sim ... stab_ca --corner
ff_hot`). Cost: power 3.21 -> 3.77 mW at tt (row 6 mW); the CA with its servo draws about 2.3 mW, over the
architecture's 2 mW for the CA.

## 2026-12-21, ca_cm and thd: operating points only by the transient fallback (design review R29)
Symptom: 4 of 25 AC operating points of ca_cm fell back to the transient one at tt (taken at the sine
source's 1.65 V instead of the level), and the thd start after the bias change. Cause: each AC run solves
its operating point from scratch with the driver and the CA together; no iteration limit, nodeset, rshunt,
gmin or reltol change cleared it. Fix: both benches start from zero with ramped supplies (uic); ca_cm takes
gm from two transient runs with 250 kHz tones (within 1.6 % of the old 1 kHz AC figure at tt). Run: ca_cm and
thd at the three corners, no fallback note in their logs.

## 2026-12-21, calib bench: where a calibration run's time goes (design review R12)
Symptom: one calib run at tt took 47 min on one core and the whole CI 54 min on 8 cores (first cut), over the
plan of 20 and 30 min. Profile (ngspice `rusage`, scratch runs of the calib deck's first 300 us at tt, one
core): 616 s, 5031 equations, 14321 accepted and 6061 rejected time points; about 1900 points a slot, of
them about 800 at events (a code change with its level shifters, the strobe cluster, the detector reset);
matrix load took most of the time. Weighed, not kept: the 21 level shifters replaced by behavioural
sources, 190 s and load 405 -> 153 s, so the level shifters took about 60 % of the load time. Changed (no
ideal stand-in, no tolerance eased): ls_up with one output inverter on each latch node (84 MOS fewer in
the channel, its rows met at the corners and the crossings; restored later, below), one rppd device per
resistor in magdet (about 110 units -> 12 devices): both together 616 -> 451 s on the profile deck (-27 %; -20 % side by side under the same load,
851 -> 680 s); the first r sweep starts at min(s, 15), the code expected from s, and the bench's windows
were mended (R16): the calibration itself 1.30 / 1.33 ms -> 1.05 / 1.09 ms of simulated time at tt.
Tried and dropped: a digital bench clock (d_osc, -9 %; the specification drives the clock through real
impedance), KLU (no gain on the profile deck; kept later for another reason, below, and then 33 against 39 min on a whole run side by side), trtol 12 (-11 %, a looser tolerance), itl4 (no change), a clock generated inside
the co-simulated Verilog (ngspice stops with a time reversal). Cause of what is left: the DC servo added
since (two 12 pF integrators and about 30 devices) and a first window moved to 133 us, after the servo has
settled, the touch windows moved to 107 us after done, and the level shifters' pre-drivers came back
(below) took back the gain: one calib run at tt now takes 41 min of CPU in the CI run (ten to fourteen runs sharing the 8 cores), against 47 min alone for the first cut. Not met: signoff/pending ci_time.

## 2026-12-21, calib bench: the last window ended on the run's last sample
Symptom: the CI run of the calib bench gave no value at tt (heavy = 1), ss_cold (heavy = 2) and ff_hot
(heavy = 2): "window 0.00132..0.001333 s is outside the record". Cause: the sequencer raised fin, which
stops the run, on the clock that closed window 5, so the record ended 86 ns short of the window's two
periods once the windows moved (the first window at 133 us); the post script rightly refused to read past
the record. Fix: fin rises one clock after window 5 closes. Run: the calib runs of this round at the three
corners (README).

## 2026-12-21, calib bench: touch after calibration read while the DC servo settled
Symptom: touch ratio 0.77 at ss_cold (heavy = 1) against 0.8 in the CI run; from the same run's records
with the last window's four missing samples held flat (a scratch reading, the post script refused them)
0.78 at tt (heavy = 1), 0.94 at ss_cold and 1.45 at ff_hot (heavy = 2), where the first cut read 0.87..1.05. Cause: the final
codes, applied at done, move the driver's differential DC; the CA's DC servo settles from that with a time
constant of about 25 us, and window 4 opened 3 drive periods after done: the CA output's DC still moved 2..5
mV a period and the 150 kHz phasor 0.1..0.4 mV a period, as large as the 1.7 mV touch over the 5 periods
between windows 4 and 5 (per-period phasors of the ss_cold and ff_hot records). Fix: window 4 opens 16
periods (107 us) after done; the reference windows already sat 133 us after power-up. The settling is the
channel's: after calibration a touch controller waits about 100 us (datasheet, later) before it reads.
Run: the calib runs of this round (README).

## 2026-12-21, calib bench: "timestep too small" 25 ns after the comparator's strobe ends
Symptom: ngspice stopped calib at tt with heavy = 2 at 1.158 ms (the CI run and the nominal run of `make
calib-mismatch HEAVY=2` alike) and mismatch sample 2 at 1.438 ms: "timestep too small ... cause
unrecorded"; the other corners, heavy = 1 and samples 1 and 3 ran through. Both stops came 25 ns after
CMP_CLK's logic edge fell, in the same slot phase, while ls_up's output passed 3.05 V. Diagnosis: a rerun
saving every node from 1.150 ms stopped at the same point; the last accepted steps were 2 ns long with node
movements of 0.1 V/ns at most, and Newton then failed at every step down to 1e-19 s, with no node named: no
fast edge, and Newton failing at every step. A restart from all node voltages at the last accepted point, the
logic replaced by sources, ran through. Removing comp's tail reset device earlier (its note above) had only
moved the stop. Tried: 1 TOhm from every node to ground (`rshunt`): the nominal ran through, sample 2 then
stopped at 1.508 ms. Then tried: the KLU solver, kept for its speed but not the fix (a CI run with it stopped at ss_cold, the next
note): both runs through, the nominal with the same
codes and figures as with the shunt (offset 47.5 mV, cut 30.07 dB, touch ratio 1.025), 33 min against 39 min
side by side (scratch copies of the CI decks, tt, heavy = 2).

## 2026-12-21, ls_up: one inverter on each latch node, and the calibration runs stopped
Symptom: with the KLU solver the ss_cold run (heavy = 1) of the CI stopped at 0.739 ms, "timestep too
small; cause unrecorded", 57 ns after a clock edge, at a slot's end where PK_SEL and the codes change;
every stop of this round (1.03, 1.158, 1.438, 1.508 ms at tt, 0.739 ms at ss_cold; both solvers, with and
without the shunt) came 10..25 ns after the logic's outputs moved, while a level shifter's output was in
transition, and none came in the first cut's runs. Cause (by elimination, not isolated): the one change
common to all of them against the first cut is ls_up's output inverter driven straight from the latch node,
whose edge the 8 um pull-up makes 20..30 ns long, so the output inverter (and behind it magdet's NOR gates
and comp's clock inverter, on CMP_CLK and PK_SEL) crossed its threshold slowly; magdet's new gates came in
the same runs and can't be told apart from it. Fix: the pre-driver inverters are back in ls_up (1 um / 3
um, sharpening the latch node's edge; 84 MOS more in the channel); ls_up bench at the three corners and the
crossings: delay 3.2..24.0 ns, edges 3.9..4.9 ns. Run: the CI run of this round (README).

## 2026-12-21, stab_drv and noise: operating points only by the transient fallback
Symptom: signoff notes at tt and ss_cold (and at the crossings) that an operating point of stab_drv's AC runs
and of the noise bench's .noise converged only by ngspice's transient fallback; their rows are met. Cause:
each solves its operating point from scratch with the driver, the CA, its CMFB and the DC servo together.
Not fixed yet: an AC or .noise analysis can't start from a transient from zero as ca_cm and thd now do; a
defined start (node sets from a transient operating point) is the next thing to try. Fixed on 2026-12-22 (design review R39, below).

## 2026-12-21, drv_out layout: Magic extracts every finger as its own transistor
Symptom: the first LVS-matched extraction of the drawn output stage (`signoff extract signoff/drv_out.toml
drv_out`) held 520 MOS, one per gate finger (444 unit fingers, 16 dummy fingers, 60 switches), against the
156 drawn instances (88 multi-finger segments, 60 switches, 8 dummies) that the plan counted on (design
review R18): the channel would have gone from 615 MOS (schematic stage) to 1,051, not to 687. Cause: Magic makes a device of each
poly crossing of the active; a PCell's fingers are not one device to it. Fix: kscc/pex.py merges the
fingers of each drawn instance into one device of ng fingers (w, ad, as, pd and ps summed), from the
instance table that layout/drv_out.py writes beside the GDS; every capacitor and net of Magic's extraction
stays, and signoff checks the merged netlist (`extracted`) against the schematic. Run: `make pex`.

## 2026-12-21, make pex: the extraction asked for the netlist it makes
Symptom: the first CI run of the drawn stage (commit f25c6ed, clean clone) stopped after the GDS: `signoff
extract signoff/drv_out.toml drv_out` failed with "extracted of drv_out: there is no file
build/pex/drv_out.spice", the netlist that kscc/pex.py writes from that extraction. Cause: the
configuration names the merged netlist as drv_out's `extracted`, and the extraction reads the whole
configuration first. Fix: the path is a variable of the configuration ([vars] pex), which `make pex` sets
empty (`-D pex=`) for Magic's extraction. Run: the CI run of commit 70fccaf (README).

## 2026-12-21, drv_out configuration: the row judged on no extracted netlist
Symptom: the CI run of commit 70fccaf passed drv_out's DRC, LVS, extraction and the layout fault, and
failed spec: "strength_step: bias, drv_ota, pir, ca has no layout yet; not measured"; the schematic
stand-in runs then hit the 30-minute time-out (fourteen ngspice runs on 8 cores). Cause: the bench's loads
were listed as cells of the kind-analog configuration with no layout, and such a configuration judges a row
only where every cell of its bench is extracted. Fix: the loads are the deck's fixture (it includes their
schematics), drv_out is the configuration's one cell, and the bench may take 90 minutes. A cut-down copy of
the bench (VDRV 1.65 V, codes 0..2) then read "met ... Extracted netlists". Run: the CI run of commit
3cbe792 (README).

## 2026-12-21, model parameters (param_ca): the output limit swept by an input current
Symptom: the first deck for ca_vsat swept a differential DC current into XA/XB (±40 µA, 2 µA steps) with
the ca in its loops, as the channel holds it: 53 s for the sweep alone, three gmin-stepping restarts at
the knee (VID jumped from 13 mV to 170 mV between two points once the output clipped at 3.21 V), and past
the limit XA and XB were driven a volt and more apart (tt, scratch run). Cause: beyond its limit the
amplifier no longer holds its inputs; the current then has no path but the feedback resistors, so the
sweep walks the input nodes far off their common mode. Fix: param_ca.sp forces its inputs (1 F for AC,
and for the DC sweep the DC sources through 1 mOhm) and sweeps VID over ±30 mV: the whole deck 13 s at
tt, and A(f), the networks and the servo read at the same pins. Run: `python3 -m kscc.modelfit` at tt.

## 2026-12-21, model parameters (param_comp): a staircase of strobes was slow and fuzzy at its flip
Symptom: 61 strobes of a rising HA - HB (0.1 mV a step) in one run took 70 s of CPU (about 400 time points
a strobe) and read 1 at -0.11 mV, 0 at -0.01 mV, 1 from +0.09 mV on (tt, scratch run). Cause: each strobe
costs its regeneration and reset edges whatever the step between them; and 0.1 mV is close to ngspice's
own resolution of a node near 0.6 V (reltol 1e-4). Fix: a bisection limited by count, one fresh strobe a
run (the bracket ±4 mV, then 8 halvings): 10 runs in 15 s of CPU, the offset -0.14 mV to 16 µV, and the
fit raises if a decision 1 ever lies below a decision 0. Run: `python3 -m kscc.modelfit` at tt.

## 2026-12-21, model parameters (param_drv): one output's conductance read against the other's
Symptom: with XA and XB driven ±0.5 V at 150 kHz (codes 0), output A read 21.4 µS and output B -9.6 µS as
the real part of (current into the drain)/(drain voltage); the schematic stage gives 5.90 µS on each (tt,
scratch runs of param_drv.sp). Cause: with the extracted stage PG and NG move 9.3 and 6.0 mV under the
differential drive (the drawn wiring couples them to XA and XB unequally) and push both outputs alike.
Fix: drv_go is the real part of -(i_A - i_B)/(v_XA - v_XB): 5.90 µS from the extracted stage, as the
schematic's. The coupling itself is not in the model.

## 2026-12-21, model records: the touch over codes read up to 8 % off at scattered codes
Symptom: the first `make model-records-nominal` (nominal parameters, model) gave a touch map with isolated
points 5 to 10 % off their neighbours (s_a 22, r_b 0: 0.787 between 0.88 and 0.89), where the offset at
the code is 1 to 2 V. Cause: the response is the difference of two runs of benches/model/fixed.sp whose
100 ns time points fall at different phases of the drive; linear resampling onto the 50 ns grid has a gain
error of 1.1e-3 to 1.7e-3 that depends on that phase, up to 1 mV on a 2 V offset against a 1.8 mV touch.
After a cubic resampling one point still read 7 % off: the run's last step, 0.1 ns long, made the cubic
through it a derivative of the solver's noise. Fix: kscc/records.py resamples those records by 4-point
(cubic) interpolation over time points at least 20 ns apart. Run: `make model-records-nominal`; the
largest deviation of a point from the mean of its r_b neighbours, 0.063 with the cubic resampling alone,
is 0.015 (at s_a 30, r_b 2, where the offset without touch is over 3 V).

## 2026-12-21, fixed_tr bench: no operating point at ss_cold and ff_hot
Symptom: started from its operating point (no uic, no supply ramp), the fixed-code bench ran at tt only
(after dynamic gmin stepping): at ss_cold gmin, true gmin and source stepping and ngspice's transient
fallback failed ("timestep too small", no record); at ff_hot the transient fallback left the CA's DC servo
0.5 V off, the period amplitude still moving 0.04 % a period after 12 periods. Cause: not isolated; the
singular-matrix warnings sat in magdet (its difference amplifiers, holds and follower node behind open
switches, and its latch), as in the power bench's note. Nodesets on the latch, the holds, XA, XB, VOP and
VON, rshunt 1 TOhm, the default solver, or the ss models at 27 C and 3.3 V did not clear it. Fix: the
start from zero with 5 us supply ramps (uic), as calib starts; 9 periods then give the amplitude within
-0.36, -0.44, -0.20 % of 24-period runs at tt, ss_cold, ff_hot. Run: benches/model/fixed_tr.sp at the three
corners, run decks made by hand from the corner headers and the model bench's leaf cells (extracted
drv_out), about 105 s each on one core.

## 2026-12-21, model fault: two ladder bit lines swapped moved the model's cut by under 2 dB
Symptom: with the steps of bits 0 and 1 exchanged in the model's parameters (the slip "two bit lines
swapped in pir"), the model channel calibrated to 30.0 dB with the 12 % on A and 31.8 dB on B, against
31.8 dB without it; bits 1 and 2 exchanged: 30.0 dB on both sides; bits 0 and 3: 30.0 and 16.5 dB; bits 1
and 3: 31.8 and 18.9 dB (nominal parameters, tests/cases/model/params_nominal.spice, scratch runs of
benches/model/channel.sp). Cause: the r sweep starts at the code expected from s (min(s, 15) = 9 here), not
at 0, and a swap of two low bits leaves a code within one step of 200 ohm next to that start: the sweep
finds it, and the lattice is only permuted. Fix: the planted fault inverts bit 3 (its bypass gates on the
complement pair the wrong way round: tests/faults/pir_msb_inverted.patch), so R(code) falls by 160 ohm from
code 7 to 8: in the same scratch runs with bit 3 inverted in the parameters the calibration ended at s 8,
r 7 (440 ohm, where code 10 gives 340 ohm without the slip) and 16.6 dB on both sides, the row's limit
being 20 dB.

## 2026-12-21, stab_ca and stab_servo at tt: no operating point at VDRV 0.45 V with the extracted stage
Symptom: the CI run of commit 3cbe792 (drv_out extracted in every bench that holds it) failed ca_stability,
ca_loop_gain and the five servo rows at tt only: at VDRV 0.45 V the measures found nothing (pm_deg -819,
lg150 0.03; the servo bench reached an input CM of 8 mV). The DC walk from 1.65 V reached 0.45 V, but each
AC run solves its own operating point from scratch: gmin and source stepping failed, and ngspice's
transient fallback "finished successfully" with VOP at 3.26 V and VON at 0.06 V (the stab_ca bench freezes
the servo's integrator by 1 uF, which a 10 us transient does not settle). Cause: convergence, not the
circuit: the same point converged at ss_cold and ff_hot, and with the schematic stage at all three. Fix:
rshunt 100 GOhm (1e11) in both benches in place of 1 TOhm: the cold operating point then converges by
source stepping to XA = XB = 0.450 V, VOP, VON 1.64 V (scratch operating points at tt, 0.45 V, of the stab_ca
deck: 1e10 and 1e11 converged; 1e12 with itl1 2000, gmin 1e-13, 200 gmin and source steps, or KLU did not).
Run: `signoff sim signoff/kumselfcapcal.toml stab_ca stab_servo --corner tt`.

## 2026-12-21, make check: the calibrations came within minutes of their time-out
Symptom: in the CI run of commit 3cbe792 the six calib runs took 61 to 71 min of CPU and up to 1 h 54 min of
wall time against the bench's 120-minute limit; the whole CI took 2 h 0 min. Cause: `make check` ran both
configurations side by side, each with signoff's default share of the cores, so 14 to 22 simulations
(six calibrations, eight strength-step runs, the short benches, and scratch runs beside them) shared the
8 cores for the first hour. Fix: `make check` gives the channel's configuration 6 cores and the drawn
stage's 3 (signoff -j): in the CI run of commit 0750853 each calibration had a core, 57 to 69 min of CPU,
and the whole CI took 1 h 31 min 30 s with the model bench added. The budget itself (30 min) is still
missed: signoff/pending, ci_time.

## 2026-12-22, flow (kscc_cal): clock tree root over the Liberty fanout limit
Symptom: `bash flow/run.sh` printed setup 82.17 ns, hold 0.104 ns and 0 routing violations, but the final
report's fanout check showed the root buffer clkbuf_0_clk driving 16 (the cells' limit is 8). Cause:
CTS_BUF_DISTANCE = 100 on a 144 um core put no buffer between the root and the 16 leaf buffers of the
tree. Fix: CTS_BUF_DISTANCE = 50, three buffers on a path and no fanout over 8; flow/run.sh also prints
the final slew, capacitance and fanout violation counts (0, 0, 0 on the next run, same command).

## 2026-12-22, flow (kscc_cal): routing on the platform's tracks took most of the flow's time
Symptom: pin access 67 s and detailed routing 239 s of a 368 s flow for about 600 cells (`bash
flow/run.sh`, 2 cores). Cause: the platform's routing tracks miss the cells' pin grid (0.48 um in x,
0.42 um in y). Fix: flow/make_tracks.tcl (those pitches on Metal1 to Metal5) and flow/fastroute.tcl (layer
adjustment 0.3): pin access 7 s, detailed routing 147 s, whole flow 207 s, same three figures.

## 2026-12-22, model records: a clean tree stamped as one with uncommitted changes
Symptom: doc/model_records.md of `make model-records` on a clean checkout of commit 0e953cb said "on
0e953cb with uncommitted changes". Cause: kscc/records.py read git's status after it had written its two
plots into doc/, so its own output made the tree dirty. Fix: the stamp is read before the plots are
written; `python3 -m kscc.records` on the same parameters then stamped commit 412f89c alone.

## 2026-12-22, datasheet: the logic's command benches stopped the generator
Symptom: `make datasheet DS_ARGS="--root ..."` on the CI run of commit 0e953cb stopped at
build/signoff/kumselfcapcal/spec/logic/tt/cells.spice ("missing, or not the cells file of bench logic").
Cause: the benches logic and flow simulate no cell, and signoff writes their cells file as its one
heading line with no line end; the generator also had no netlist words for them. Fix: that file is read
as an empty cell list, and the two benches name their netlist (the RTL in Icarus; the RTL through the
flow). The same command then wrote the datasheet.

## 2026-12-22, calibration: each code step left a DC tail that the peak detector read (design review R35)
Symptom: in the tt calibration of the CI run of commit dbdf7ec (heavy = 1) the DC of VOP - VON moved
between -46 and +9 mV from slot to slot near the optimum, beside a residual amplitude of 47..100 mV; the
detector reads |DC| + amplitude. Cause: a code step puts charge on CFB, and the DC servo turns it into a
slow tail; with 42-clock slots each code change landed 90 deg later in the drive period. Measured first
(benches/tail.sp, schematic with the extracted output stage, servo free, on a scratch copy): one s-LSB
left 14.7 mV at 22 clocks and a coarse step of 4 left 60.5 mV at ss_cold. Fix: the servo's integrator is
held from reset release to done (ca_servo HOLD: a switch between the integrator and its current copies);
with it held, one s-LSB leaves 0.92 mV at 28 clocks at ss_cold, 0.45 mV at tt, 0.24 mV at ff_hot, and
the coarse step 0.89 mV at 36 clocks at ss_cold (3.35 mV at 28). The slot became 48 clocks (settling 28),
the coarse trials 56 (settling 36), both multiples of the 8-clock drive period. Run: `signoff sim
signoff/kumselfcapcal.toml tail --corner C` at tt, ss_cold, ff_hot.

## 2026-12-22, tail bench: the tail depends on the drive phase at the code change
Symptom: at ss_cold the tail of one s-LSB at 28 clocks read 0.08..1.44 mV and of the coarse step
0.89..5.73 mV, depending only on which of the 8 clocks of the drive period took the code change
(scratch copies of the tail bench, one per phase): about 5.8 |sin(45 deg (k - 4.1))| mV for the coarse
step. Cause: the step's charge depends on the drive's phase when the ladder switches. Kept: the slot is a
multiple of 8 clocks, so every code change of a calibration lands on the same phase (clock 3 of 8 after
reset release with the product logic); the tail bench takes that phase. Not kept: moving the code change
to the best phase (k = 4), because that phase follows the release of reset, which the product does not
fix.

## 2026-12-22, stab_servo: servo_settle could not fail (design review R30)
Symptom: a copy of stab_servo with the servo's loop opened printed settle_us = 6.2 with 1.57 V left at
300 us. Cause: `cross=last` took the rising crossing when the output never fell back. Fix: the last
falling crossing, and settle_us = 1e6 with an error line when |VOP - VON| at 300 us is 20 mV or more.
Run: the opened-loop copy (scratch, VINJ's source on NC): settle_us 1e6, |VOP - VON| 1.570 V at 300 us;
the unchanged circuit at tt: 88.13 us.

## 2026-12-22, model: 15.7 % from the transistors at the calibrated codes (design review R31)
Symptom: at tt and codes (9, 0, 0, 10) the model read 55.1 mV against 47.6 mV on transistors; at the mid
code (16, 0, 0, 8) the two agreed within 1.3..1.8 %. Cause (by taking the model back one piece at a
time, tt parameters): the ladder's shunt capacitance was split half to each end, where 3.4 of its 4.2 pF
sit at the driver's end (55.1 -> 45.3 mV with the split measured); the driver's output capacitance and
the CA's input capacitance were missing. Fix: param_pir measures the split at every code (pir_cx),
param_drv the driver's output capacitance (drv_co), param_ca the CA's input capacitance weighted over the
drive's swing (ca_cin); fixed_tr runs 280 us, past the servo's settling. Run: `signoff sim
signoff/kumselfcapcal.toml model --corner C`: model_agree_cal 0.53 % at tt, 12.87 % at ss_cold, 10.75 % at
ff_hot. Not kept: the ladder's resistance weighted by the current over the swing (better at ff_hot and
tt, 18.5 % at ss_cold).

## 2026-12-22, stab_drv, stab_cmfb, noise: defined operating points (design review R39)
Symptom: signoff noted transient fallbacks for stab_drv (3 analyses at ss_cold) and stab_cmfb (4 at tt,
0.45 V); the cold operating point of stab_cmfb left magdet's hold latch half-way (en = enb = 1.38 V).
Cause: ngspice sets the circuit up again for every analysis, so no AC or .noise run keeps a solution,
and `reset` re-reads a copy held in memory. Fix: each bench starts from zero with ramped supplies, walks
to each level by a DC sweep, writes every node voltage and loads the deck again with them as node sets
(benches/ic/nodeset.inc; benches/ic/zero.inc reloads it without them for a start from zero). Run:
`signoff sim signoff/kumselfcapcal.toml BENCH --corner tt,ss_cold,ff_hot` for the three: no fallback and
no gmin or source stepping; stab_drv's figures equal except at the analyses that fell back (pm_deg 62.4243
-> 62.427 deg), stab_cmfb within 0.033 deg, noise within 1.1e-4 pA/rtHz.

## 2026-12-22, drv_step: every operating point by gmin stepping (design review R12)
Symptom: one drv_step run took about 6 min of CPU (8 runs in the drawn stage's check). Cause: each of
its 189 AC runs solved its operating point cold, by dynamic gmin stepping. Fix: the same defined start
(one start from zero, a walk to each VDRV level, node sets there for its 63 AC runs; none on the code
bits or inside drv_out, which at ss_cold sent codes >= 5 into source stepping). Run: `signoff sim
signoff/drv_out.toml drv_step --corner tt -j 2`: 2153 -> 416 s of CPU for tt and its 5 samples, step_pct
within 2e-4 %-points, every mismatch sample equal.

## 2026-12-22, calibration logic: fewer slots (design review R12)
Symptom: with 48-clock slots and the old sequence (coarse first s step of 4, then the old phases) the
12 % case took 27 slots, 1.103 ms on the logic bench and 1.1025 ms on transistors at tt (`signoff sim
signoff/kumselfcapcal.toml calib --corner tt --at heavy=1`, codes 9 0 0 10, 30.10 dB, 1325 s of CPU),
over the 1 ms aim. Attempts, slots and ms of the 12 % case on A on the logic bench (worst of the 12 %
cases in brackets), the dropped ones from a scripted copy of the sequence that matched the bench:
- coarse s step 6: 24, 0.976 (1.176); dropped, the Rp-only cases stay at 27 slots;
- coarse s step 8: 26, 1.056 (1.216); dropped;
- a coarse diagonal then the old phases: 18, 0.743 (1.222); dropped, the mixed cases get worse;
- a coarse line (s + 4, r + 4) then diagonal, r and s sweeps: 16, 0.662 (1.062); dropped, Rp-only slow;
- the same with coarse r trials of +-4 in the first r sweep: 18, 0.756 (0.929); kept;
- coarse r only after an improving single step: 16 (0.963); dropped, worse worst case;
- the order r, diagonal, s: 18 (1.049); dropped.
Kept, with the slot after a coarse search 56 clocks (below): 18 slots, 0.769 ms (worst 12 % case 0.943
ms); the bound of a stuck comparator 7.649 ms.

## 2026-12-22, calibration logic: the step back after a coarse search left 2.6 mV
Symptom: a scratch copy of the tail bench at ss_cold read 2.57 mV at 28 clocks after the step back from a
rejected coarse trial (13, 13) to (10, 10), over the 1 mV budget; the old sequence's 13 -> 10 step of s
had the same fault. Cause: a step of three codes at once. Fix: the slot after each coarse search is 56
clocks too (0.60 mV at 36 clocks), about 0.013 ms a run. The tail bench now takes every kind of step of
the sequence.

## 2026-12-22, calib with B heavy: "timestep too small" 8 us after a check slot's code change
Symptom: with the new sequence three runs with B heavy stopped ("timestep too small; cause unrecorded"),
each 8.0..8.4 us after a code change of the comparator check (s_a 8 on the light side, or back to 0),
with the CA saturated and the servo held: `signoff sim signoff/kumselfcapcal.toml calib --corner ss_cold
--at heavy=2` at 384.05 us; sample 2 of `make calib-mismatch HEAVY=2` at 304.03 us; with xtrtol 5 in place
of 7, the tt run with heavy = 2 of a CI run at 344.43 us. Tried on copies of those runs up to 40 us past
the stop: the sparse solver in place of KLU and gmin 1e-11 stopped at the same time (ss_cold); xtrtol 5
went through at ss_cold but stopped at tt; a 50 ns step limit (100 ns before) went through all three, with
xtrtol 7 and with 5. Kept: the 50 ns limit with xtrtol 7. Cause not found.

## 2026-12-22, stab_ca at ss_cold: an empty loop after the servo's hold switch
Symptom: in the CI run of commit 85bf698 stab_ca at ss_cold printed no crossover for code 15 at VDRV
0.45 V (loop gain 0.0057 at 150 kHz: an operating point with the CA railed); rows ca_stability and
ca_loop_gain unmeasured there, SIGNOFF FAIL for the channel, the other 51 items met. Cause: the AC runs
solve their operating point cold, and with the hold switch's nodes in the servo that solution found
another state. Fix: the defined start of design review R39: at each level the deck is loaded again with
the walk's node voltages as node sets (benches/ic/nodeset.inc). Run: `signoff sim
signoff/kumselfcapcal.toml stab_ca --corner ss_cold,tt,ff_hot`: ca_stability 96.917 deg at ss_cold,
ca_loop_gain 6.610 at ff_hot (96.917 and 6.610 in the CI run of commit dbdf7ec), no fallback note. The
CI runs of commits 4b429d8 and 333d05d gave the same two figures, SIGNOFF PASS for the channel.

## 2026-12-22, datasheet: the generator does not read the new model records
Symptom: `make datasheet DS_ARGS="--root ..."` on the CI run of commit 85bf698 stopped: "doc/model_records.md:
no generated-by line, cut summary or worst calibration time". Cause: the records' page gained a section
and a new heading, and kscc/datasheet.py read the old one. Fix: the reader takes both forms of the
worst-time line; the same command then wrote a datasheet of that run into a scratch folder. doc/datasheet.md
was regenerated from the passing CI run that followed.
