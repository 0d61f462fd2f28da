Design review
=============

Each finding of the reviews of kumselfcapcal, with its failing case, its severity, the fix (or the reason
for none) and the test or run that covers it. The reviews: one of the plan before any circuit (R1..R9,
three independent readings by hand arithmetic and behavioural copies, no circuit simulation); a second
reading of the plan (three cases); a review of the first cut's netlists, benches, waveforms and CI log
(R10..R17); a review of the plan for the drawn stage, the model and the logic (R18..R22); and a second
reading of the first cut's netlists (R23..R29); a third review of the landed channel and of the plan for
the parts beyond the specification (R30..R39).

All figures are schematic simulations (ngspice 45, the kit's models, junction areas and estimated wire
loads), except those that name the drawn output stage drv_out or the model: from the CI run of commit
3cbe792 on, every bench that holds drv_out simulates its extracted layout (Magic, capacitance only, each
drawn instance's fingers merged into one device) with the other blocks as schematics; "drv_out run" is
``signoff run signoff/drv_out.toml``; figures of the model come from the Verilog-A model (the bench
``model``, its parameters from that corner's block simulations). "CI run" is ``signoff run signoff/kumselfcapcal.toml``
as ``.ci/run`` calls it (``make check``), at the corners the row names; "sim" is
``signoff sim signoff/kumselfcapcal.toml BENCH --corner CORNER``. Severity: serious (a row or the
function fails, or the plan can't be met), moderate (a figure is wrong or a margin is gone), minor, and
observation (no fault: a property of the design that the model must keep).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - THD bench overloads the charge amplifier: at s = 31 with the 12 % panel the CA must absorb about 36 uA a side (3.7..4.1 V differential against 2.2 V of range), so the bench measures CA clipping
     - serious
     - Full load at full code is the panel that code 31 balances (388.5 pF behind 995 ohm on A; 280 pF / 1380 ohm on B at code 0)
     - thd: own rows thd_ca_guard (CA differential peak 0.66..0.69 V at the corners) and thd_ca_guard_mismatch (0.53..0.71 V over 5 samples), guard 1 V; driver_thd -56.6..-53.6 dBc; CI run
   * - R2
     - Mismatch placed at the pad, in front of Rp, reverses the phase: calib ends at (9, 0) with 10.4 dB
     - serious
     - The 12 % and the 40 fF touch sit at the electrode node behind Rp, through bench switches of 5 ohm
     - calib deck (read); main_cut at heavy = 1 and 2 (30.09 dB at heavy = 1, 30.07 dB at heavy = 2); CI run
   * - R3
     - The feedback networks draw 23 uA peak of CM current that the driver splits in its unit ratio: a model on the paper's equation 1 is 15..18 % off
     - serious
     - Driver budget 334 uA a side; CA output branches >= 60 uA; CMFB holds the output CM ripple <= 20 mV; the model's driver splits all its current
     - ca_cm: own row ca_cm_ripple (7.8..8.7 mV); model_agree at s_a = 16, r_b = 8, 12 % on A: 1.26, 1.35, 1.77 % at tt, ss_cold, ff_hot (the model 1.291, 1.181, 1.410 V against the transistors 1.308, 1.197, 1.436 V; CI run of commit 0750853), against the 15 % of the row
   * - R4
     - A touch taken as a difference of amplitudes reads -0.89 of the reference at codes (9, 9)
     - serious
     - Touch = |phasor with touch - phasor without|, whole-period I/Q against VDRV, both in one run
     - pytest test_touch_is_phasor_difference (touch at 90 and 180 deg to a residual 40 times larger); `make pytest`
   * - R5
     - CA loop gain of 20 at 150 kHz costs 5.6..6.4 mW in all; the panel's Rp zero lifts beta near the folding poles
     - moderate
     - gm >= 1.5 mS a side at every input CM (steered complementary tails, loop gain about 6), output load capacitors keep the crossover below a third of the folding pole
     - stab_ca at r = 0 and 15, input CM 0.45/1.65/2.85 V (PM 96.8..104.0 deg); own rows ca_gm (2.04..2.48 mS) and ca_loop_gain (6.62..9.38; 6.62 at ff_hot); power 3.77 mW at tt; CI run. The CA with its DC servo draws about 2.3 mW, over the 2 mW the architecture gives it (power row met)
   * - R6
     - Ladder switch capacitance moves with the code (about 3 pF a bit-0 toggle, one drive LSB) and couples s and r
     - moderate
     - Each bypass TG has a same-size dummy on the complement; alpha 0.35..0.5
     - ladder: own row ladder_switch_cap (0 pF); planted fault pir_dummy_phase (a dummy on its bypass's own phase: 0.56 pF at tt, caught); CI run
   * - R7
     - Hold droop over long holds at ff_hot (wrong channel picked), and 18..20 mV of CM ripple in a max() detector
     - serious
     - Sweeps stop at the first rise and each starts with a forced measurement of the best (held at most 4 slots in the present sequence: two coarse r trials and their neighbours); droop <= 2 mV at ff_hot with strobes; a differential rectifier
     - magdet bench in slot timing: own rows hold_droop (+0.57..+1.30 mV), hold_cm (+0.05..+0.12 mV); offset and main_touch at every corner; CI run
   * - R8
     - Six whole-channel calibrations may not fit CI (6..60 min a run)
     - serious
     - Early-stopping sweeps; the calib run measured and its minutes set; times recorded
     - README (times of this round); CI runs of commits 333d05d and 8de1bd1: 26 min 55 s and 26 min 20 s, within the 30-minute plan (4b429d8: 32 min 14 s with the same benches)
   * - R9
     - Single-code sweeps stop one diagonal step short of the best lattice point (26 dB stretch unreachable)
     - moderate
     - Each iteration takes a diagonal sweep along (s+1, r+1) or (s-1, r-1) (at its start in the present sequence)
     - rtl/kscc_cal.sv (read); the calib runs take diagonal probes (doc/calib_tt.png); logic bench (``bash tests/logic/run.sh``), cases diagonal_a and diagonal_b: single-code sweeps stop at (8, 8) and (6, 6), the logic ends at the optima (9, 9) and (7, 7) of the behavioural channel (tt parameters); row logic_bench, CI run
   * - 2nd-1
     - The CA's CMFB budget left out the tail current that moves between its pairs: fixed folding sources would swing each output's CM current by about +-90 uA
     - serious
     - Each pair's tail current mirrored into the other rail's folding sources (cascode branches constant over the input swing)
     - ca_cm: ca_cm_ripple (7.8..8.7 mV) and ca_gm (2.04..2.48 mS) with the real driver swinging XA, XB 2.4 Vpp; CI run
   * - 2nd-2
     - The driver's first stage had no input pair that works over its 0.45..2.85 V swing
     - serious
     - Complementary NMOS and PMOS pairs with the tail steered between them
     - stab_drv: own row driver_loop_gain (32.7..34.7 dB) at VDRV 0.45, 1.65, 2.85 V, codes 0 and 31; driver_thd (-56.6..-53.6 dBc); CI run
   * - 2nd-3
     - The ladder bench's three CM points could miss where the bypass resistance peaks
     - moderate
     - The ladder bench sweeps 0.45..2.85 V in 0.1 V steps
     - ladder: ladder_step (17.6..23.3 ohm), ladder_monotonic, ladder_step_mismatch (20 samples); CI run
   * - R10
     - The driver's differential DC (1..4 uA a side over 5 samples at full code) flows only through RFB: 0.84..1.59 V of DC at the CA output, and the peak detector reads DC plus amplitude
     - serious
     - A differential DC servo in ca: gates on VOP, VON, an integrator on 12 pF, long-L current sources into XA, XB (+-9.9 uA); crossing 6..8 kHz, 0.8..1.5 % of the transimpedance at 150 kHz
     - thd_ca_guard_mismatch (0.53..0.71 V); own rows ca_dc (11.3..16.3 mV), ca_dc_mismatch (3.6..28.0 mV), servo_stability, servo_dc_gain, servo_z150, servo_range, servo_settle (stab_servo); the whole-channel calibration with mismatch: `make calib-mismatch HEAVY=2` (README); CI run
   * - R11
     - CA loop gain at 150 kHz 4.60 at ff_hot against 6 (input CM 0.45 V, r = 0)
     - moderate
     - The driver's CM-sense resistors removed (R24), the detector's inputs raised to 1 MOhm, the CA's bias +15 %
     - stab_ca: own row ca_loop_gain (6.62..9.38; 6.62 at ff_hot); three attempts recorded in doc/failures.md; CI run
   * - R12
     - One calib run took 47 min on one core, CI 54 min on 8 cores
     - serious
     - Profiled (ngspice rusage, time points per clock of a slot): the 21 level shifters took about 60 % of the matrix load time; they lost their pre-driver inverters (84 MOS; restored when the calibration runs stopped at logic edges, doc/failures.md), the detector's 110 resistor units became 12 devices, the first r sweep starts at the code expected from s, the bench's clock and windows were mended, and the calib deck runs the KLU solver; the DC servo and the settled measurement windows took back part of the gain; third round: fewer slots (a coarse line of s and r, coarse r trials, a diagonal sweep, stops on confirmation and on a cycle: 21 slots, 0.85 ms at tt against 27 slots, 1.10 ms), defined operating points for drv_step (CPU of a tt run with its samples 2153 -> 416 s), make check with the channel's calib runs first on 8 simulations at once
     - Own row cal_time (at most 1 ms, every corner, both sides); one calib run at tt 1135 s of CPU (``signoff sim ... calib --corner tt --at heavy=1``, 100 ns step limit; the 50 ns limit that followed not timed alone); README (calib and CI times); CI runs of commits 333d05d and 8de1bd1: calib runs 17 to 18 min each, CI 26 min 55 s and 26 min 20 s (4b429d8: 22 to 23 min and 32 min 14 s)
   * - R13
     - The review table was not where the specification puts it
     - minor
     - This file
     - doc/design_review.rst
   * - R14
     - Noise was referred at the pads, where the touch enters behind Rp (reads about 6 % low)
     - minor
     - The noise bench injects its input current between the electrode nodes
     - noise row (4.36 pA/rtHz at tt; 3.99 with the first cut's injection at the pads); CI run
   * - R15
     - Start-up was not stated
     - minor
     - No block is self-biased: every bias comes from IREF through mirrors (bias, drv_ota, ca with its servo, magdet); the loops (ICMFB, CA, CMFB, servo, detector amplifiers) and the latches (comp's SR latch, ls_up, magdet's window latch) start from the supply ramp, the latches in a designed state set by capacitive asymmetry
     - calib and power benches start from zero with both supplies ramped in 5 us at every corner; own rows ls_up_powerup, ls_dn_powerup; servo_settle (75..103 us from power-up); CI run
   * - R16
     - The touch response scattered by about 5 %: the two heavy runs, identical up to the mismatch switch, read 1.80 and 1.66 mV
     - moderate
     - Not numerical: windows closed on the clock edge that switched the mismatch (or the touch), and the last sample caught the switching spike. Every switch now moves one clock after its window; the clock starts at 0 V
     - calib at each corner: both heavy runs read the same touch reference (1.850 mV in both tt runs, 1.710 mV in both ss_cold runs, 2.007 mV at ff_hot); CI run
   * - R17
     - The end of calibration is limited by the detector near its floor (codes toggle between neighbours)
     - observation
     - The model keeps the detector's floor, slope and the comparator's offset
     - model bench: the floor (0.536 V at tt), the slope (0.49 over 0.05..0.2 V) and the comparator's offset (-0.14 mV) are the extracted ones; at tt the model ends at codes 9 0 0 9 and 0 9 9 0 against the transistors' 9 0 0 10 and 0 9 10 0, its residual 42 mV against 48 mV and its cut 31.2 dB against 29.9..30.1 dB (CI run of commit 0750853); at ff_hot it reads 4.2 dB better than the transistors (README, Channel model)
   * - R18
     - One PCell instance a unit would double the simulated transistors of the drawn stage
     - serious
     - Multi-finger segments (layout/drv_out.py): 88 unit segments, 60 switches, 8 dummies, 156 MOS. Magic extracts one device a finger (520), so kscc/pex.py merges each drawn instance's fingers into one device of ng fingers, every capacitor kept (doc/failures.md). Strength step from 189 operating points and AC runs a corner (benches/drv_step.sp), no transient
     - one calib at tt on the extracted stage before the style was frozen (sim): 50 min 52 s, 50 min of CPU with eight runs on the 8 cores, against 41..44 min for the schematic stage in the CI run of c7d3b36; the channel holds 687 MOS against 615; in the CI run of commit 0750853, with the channel's configuration on 6 cores and the drawn stage's on 3, the six calib runs took about 57..69 min of CPU each and the whole CI 1 h 31 min 30 s (the model bench and its fault added); in that of commit 3cbe792, both configurations sharing the 8 cores with no limit, 61..71 min of CPU and up to 1 h 54 min of wall time
   * - R19
     - A smaller RFB with CFB raised runs the wrong way: |Z| <= RFB, 0.41..0.48 V left on the worst sample
     - serious
     - The DC servo of R10; RFB and CFB unchanged
     - as R10
   * - R20
     - The strength-step window over mismatch samples fails by construction (sigma of the 15 -> 16 step 0.3 % of the base)
     - moderate
     - Over samples the drawn stage's own row asks monotonic steps; the locked window holds at the corners
     - drv_out run of commits 3cbe792 and 0750853 (extracted): strength_monotonic 0.628..1.002 % over 5 samples at tt (met: every step positive); strength_step 1.2533..1.2589 % over 368 steps at the three corners; on the schematic stage (``signoff sim signoff/drv_out.toml drv_step --schematic``, before the configuration's loads became its deck's fixture): steps 1.2525..1.2578 % at the three corners, and over 5 samples at tt 0.359..2.216 % (min 0.359 %, the window missed in samples 2 and 4): from those five samples a unit's sigma is about 6..7 % of its current, not the 4 % of the finding
   * - R21
     - A tie moves the code when hold A is written and keeps it when hold B is
     - moderate
     - A tie is decided by the comparator's offset and moves at most one step
     - logic bench, cases tie_off0, tie_off_tt, tie_off_pos, tie_rp1550: Rp bisected until the two best codes hold the same level; each tie decided by the written hold and the offset's sign, the codes end on one of the two; row logic_bench, CI run
   * - R22
     - The suggested model fault is seen by no model row
     - moderate
     - A slip that makes R(code) non-monotonic: bit 3's bypass gates on its complement pair the wrong way round (tests/faults/pir_msb_inverted.patch). Two bit lines swapped no longer serves: the r sweep starts at the code expected from s, next to a code within a step of the optimum, and the model's cut moved by under 2 dB (scratch model runs, nominal parameters; doc/failures.md)
     - ``signoff sim signoff/kumselfcapcal.toml model --corner tt`` on a patched copy: model_cut 16.95 dB (limit 20) with codes 8 0 0 7 and 0 8 7 0, model_agree 1.17 % (both views carry the slip); CI run of commit 0750853: caught by spec:model_cut, 16.9476 dB (at least 20) at tt
   * - R23
     - The held best got two more clocks of detection than the trial it was compared with: the follower creeps 2..4.5 mV, always in the trial's favour
     - serious
     - A latch in magdet, set by PK_RST and cleared by CMP_CLK, closes the written hold's switch only from the reset to the strobe
     - magdet bench in slot timing: own rows hold_creep (+0.49..+1.02 mV; 2.5..4.0 mV before) and hold_equal (+0.75..+0.97 mV; 2.0..5.6 mV before); calibrated residual at tt, heavy = 1: 45.3 mV before; 45.8 mV with the new detector and level shifters alone (scratch calib run at tt); 47.4 mV with the DC servo as well (CI run); the codes 9, 0, 0, 10 in all three
   * - R24
     - drv_ota's CM-sense resistors (2 x 10 kOhm between XA and XB) took about 14 % of the CA's feedback factor
     - moderate
     - Each sense device of drv_ota's input pairs split in two halves gated by XA and XB; no resistor between them
     - stab_drv (driver_stability 54.0..66.5 deg, driver_loop_gain 32.7..34.7 dB); stab_ca (ca_loop_gain 6.62..9.38; 6.62 at ff_hot); CI run
   * - R25
     - Two of the calib post script's two-period windows were read over one period (266 samples of 50 ns)
     - moderate
     - whole_periods() allows one sample of a window read off a sampled record
     - pytest test_window_one_sample_short_still_counts_its_periods and test_two_period_window_amplitude_on_50ns_grid
   * - R26
     - hold_droop and hold_cm judged signed figures against a lone max
     - minor
     - Both rows (and the new hold rows) bound the signed figure from -2 to 2 mV
     - the rows in signoff/kumselfcapcal.toml; CI run
   * - R27
     - ls_up's pull-ups were about as strong as its pull-downs at ss_cold, not a tenth
     - minor
     - 1 um / 8 um pull-ups (10..14 uA against 112..219 uA)
     - ls_up bench into 2.6 pF at vddl: own rows ls_up_delay (3.2..23.3 ns at the corners, 3.3..24.0 ns at the crossings), ls_up_edge (3.9..4.9 ns), ls_up_swing, ls_up_powerup, every corner and the crossings (doc/crossings.md); CI run
   * - R28
     - A stuck comparator ends in a finished calibration with arbitrary codes
     - minor
     - A start-up check of the comparator after the channel select: 8 drive units on the light side (10 % worse whatever the mismatch) measured against each hold; on failure codes 0, done and the new output err (rtl/kscc_cal.sv; err carried into the calib and model decks, and the calib post script fails a record in which err rose)
     - logic bench, cases stuck0 and stuck1: codes 0, err and done after 5 slots; 130 adversarial comparators; row logic_bench, CI run. The model calibration at tt (``make calib``) takes the check and keeps codes 9 0 0 9; in the CI run of commit 0e953cb every transistor calibration (three corners, either side heavy) passes the check (err low, checked by the calib post script) and ends at the codes of the run before the check
   * - R29
     - ca_cm and magdet reached their operating point only through ngspice's transient fallback
     - minor
     - Both start from zero with ramped supplies (uic); ca_cm takes gm from transient runs with 250 kHz tones; thd likewise
     - CI log: no fallback note for ca_cm, magdet, thd (none for ca_cm, magdet or thd in the CI run; noise and stab_drv still reach an operating point by the fallback (their rows met; doc/failures.md))
   * - R30
     - servo_settle could not fail: ``cross=last`` took the rising crossing when the output never fell back (a copy with the servo's loop opened printed 6.2 us with 1.57 V left at 300 us)
     - serious
     - The last falling crossing; settle_us = 1e6 and an error line when abs(VOP - VON) at 300 us is 20 mV or more
     - The opened-loop copy (scratch, VINJ's source on NC), run once by hand with ``signoff sim ... stab_servo --corner tt``: settle_us 1e6, abs(VOP - VON) 1.570 V at 300 us, the row fails; the unchanged circuit at tt 88.13 us (sim); row servo_settle at every corner, CI run
   * - R31
     - The model agreed within 1.3..1.8 % at the mid code but read 15.7 % high at the calibrated codes at tt (55.1 against 47.6 mV); fixed_tr stopped before the servo had settled
     - moderate
     - The ladder's shunt capacitance split as measured (about 80 % at the driver's end), the driver's output and the CA's input capacitance in the model (doc/failures.md); fixed_tr runs 280 us
     - Own row model_agree_cal (model.agree_cal_pct, at most 15 %) at every corner: 0.53 % at tt (sim, codes 9 0 0 10), 12.87 % at ss_cold, 10.75 % at ff_hot (sims with the logic before its slot cut; CI run); pytest test_model_bench (fixed_tr past settling)
   * - R32
     - Nothing checked the reset synchroniser: with rst_q_n = rst_n the logic bench printed 0 failures
     - minor
     - Logic bench case reset_sync: counts the clocks from reset release to the first strobe and to servo_hold
     - ``make logic``: reset_sync passes 40 of 40 checks; on a scratch copy with rst_q_n = rst_n it fails 12 of 40 (first strobe at edge 46 instead of 48, 1321 clocks instead of 1323 in the sequence of that time); row logic_bench, CI run
   * - R33
     - The repository does not read as a chip team's (comment style, preambles, figures in cells, README length)
     - moderate
     - Not fixed here: the rewrite to the house style is the next part of the work
     - None yet
   * - R34
     - Plan: a resistive demodulator input pulls the CA's loop gain below 6
     - serious
     - Plan finding for the frame-rate demodulator, not built yet: a gate-input transconductor ahead of the commutators
     - None yet: stab_ca with the demodulator attached, when the demodulator is built
   * - R35
     - Each code step left a DC tail that the peak detector read (about 16 mV estimated at ss_cold; slot-to-slot DC -46..+9 mV near the optimum at tt)
     - serious
     - The servo's integrator held from reset release to done (ca_servo HOLD, the logic's servo_hold); slots of 48 clocks, 56 for a coarse trial and the slot after a coarse search, all multiples of the drive period; settling sized from the tail bench at ss_cold
     - Own rows step_tail (benches/tail.sp, every kind of step of the sequence, at most 1 mV: 0.52 mV at tt, 0.97 at ss_cold, 0.39 at ff_hot, sims) and code_dc_mismatch (benches/code_dc.sp, 5 samples: 22.8..148.3 mV, at most 300, sim); without the hold one s-LSB left 14.7 mV at ss_cold (scratch copy); residual and cut at every corner in the CI run (README)
   * - R36
     - Plan: a code load, or done, comes before the channel can take a frame; the LO's phase must survive loads and resets
     - moderate
     - Plan finding for the frame-rate demodulator and the multiplexed receiver, not built yet
     - None yet: the demodulator's bench after a load, and a logic case for the LO phase, when they are built
   * - R37
     - Plan: an idle electrode parked at VCM kicks the CA at every pair switch-over
     - serious
     - Plan finding for the multiplexed receiver, not built yet: idle electrodes follow the drive, or the incoming one is pre-charged; the servo held over the switch-over
     - None yet: the multiplexer's switch-over bench, when it is built
   * - R38
     - The calibration could not correct a series-resistance mismatch: r went only on the light side of the s trial
     - serious
     - A signed r sweep (-15..15; r below zero puts the ladder on the heavy side's electrode)
     - Logic bench cases rp_a12, rp_b12, rp_a6, rp_b6 (r = -8 or -4, the lattice's best), cp_a_rp_b12, cp_b_rp_a12 and the two out-of-reach mixes judged against the lattice's best within the ladder (8, 15); model records (``make model-records``) with Rp mismatched 3..12 % on either side, alone and with 12 % of capacitance on either side, each with the lattice's best (doc/model_records.md)
   * - R39
     - stab_drv and stab_cmfb (and noise, by doc/failures.md) reached their operating points only by ngspice's transient fallback
     - minor
     - A defined start: from zero with ramped supplies, a walk to each level, the deck loaded again with every node voltage as a node set (benches/ic/nodeset.inc); drv_step likewise
     - Sims at tt, ss_cold, ff_hot: no fallback or stepping note; figures within 0.033 deg and 1.1e-4 pA/rtHz of the runs before; CI log of the CI run
