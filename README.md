# kumselfcapcal

A fully-differential self-capacitance receiver channel for touch controllers, on IHP SG13G2 (sg13_hv
MOS, rppd, cap_cmim; 3.3 V +-5 %, -20 to 85 C). One channel senses an electrode pair. At start-up it
cancels the panel's self-capacitance mismatch (up to 12 % of 280 pF) so that a 40 fF touch stays
readable: the input common-mode feedback (ICMFB) driver's output is split per electrode into binary
segments that supply unequal currents, and a series resistor ladder per input matches the RC phase.
A calibration logic (SystemVerilog, 1.2 V) picks the heavy electrode, sweeps the drive code, then the
resistor code, probes the diagonal neighbours, and repeats until the magnitude stops falling.

Every analog block is a hand-sized transistor schematic, and the logic runs in ngspice's d_cosim through
Icarus, calibrating the whole channel at every corner. The circuit's architecture is settled; nothing is
drawn yet. The drawn output stage, the Verilog-A model, the logic's own bench and flow, and the datasheet
come next (signoff/pending).

## Block diagram

```
 VDRV (150 kHz, 1.65 V +- 1.2 V) --> drv_ota --PG/NG--> drv_out --+-- XA (80 + s_a units) -- pir A (r_a) -- PAD_A -- Rp -- Cp (electrode A)
                       ^  CM of XA, XB (split input devices)      +-- XB (80 + s_b units) -- pir B (r_b) -- PAD_B -- Rp -- Cp (electrode B)
                       +------------------------------------------+
 XA, XB --> ca: folded cascode, complementary steered input, RFB 200k || CFB 20p, CMFB --> VOP, VON
            + DC servo: VOP - VON integrated on 12 pF, current sources back into XA, XB (the driver's DC)
 VOP, VON --> magdet (differential rectifier, holds HA/HB, roles swap; window latch PK_RST .. CMP_CLK) --> comp (StrongARM + SR latch)
 comp --> ls_dn --> kscc_cal (1.2 V logic, 1.2 MHz) --> ls_up x 21 --> s_a, s_b, r_a, r_b, PK_RST, PK_SEL, CMP_CLK
 bias: mirrors from the 10 uA IREF; VCM = VDD/2
```

## Results

All figures are schematic simulations (ngspice 45, the kit's models, junction areas and estimated wire
loads); none is from an extracted layout or from the model. Command of every figure in this section:
`signoff run signoff/kumselfcapcal.toml` (run by `make check` and so by `.ci/run`), at the row's corners
(tt 3.3 V 27 C, ss_cold 3.135 V -20 C, ff_hot 3.465 V 85 C) and its fixed-seed mismatch samples; the
value is the worst, with the range the run printed. Netlists: spice/*.spice (every block a schematic; the
output stage drv_out is not drawn yet, so the offset row is judged with its schematic, not the extracted
stage the specification names). Run of 2026-12-21 on commit c7d3b36.

| row | figure as signoff printed it: worst value (limit) where; range over corners, heavy sides and samples |
|---|---|
| offset | 0.0563739 V (at most 0.8) at ff_hot heavy=2; 6 values from 0.042616 to 0.056374 |
| main_cut | 30.068 dB (at least 20) at tt heavy=2; 2 values from 30.068 to 30.093 |
| main_touch | 0.910875 (at least 0.8) at ss_cold heavy=1; 6 values from 0.91087 to 1.0244 |
| driver_thd | -53.5666 dBc (at most -36) at ff_hot; 6 values from -56.575 to -53.567 |
| driver_thd_stretch | -53.5666 dBc (stretch goal: at most -46; signoff prints the figure, and lists no pass or fail for a stretch row) |
| driver_thd_mismatch | -50.714 dBc (at most -36) at tt sample 1; 10 values from -55.998 to -50.714 |
| ladder_step | 23.308 ohm (at least 14, at most 26) at ss_cold; 6 values from 17.573 to 23.308 |
| ladder_monotonic | 1 (at least 1) at tt; 3 values from 1 to 1 |
| ladder_step_mismatch | 22.268 ohm (at least 14, at most 26) at tt sample 15; 40 values from 18.6 to 22.268 |
| noise | 4.35966 pA/rtHz (at most 20) at tt |
| power | 3.76915 mW (at most 6) at tt |
| driver_stability | 54.0334 deg (at least 45) at tt; 18 values from 54.033 to 66.543 |
| ca_stability | 96.787 deg (at least 45) at ss_cold; 18 values from 96.787 to 104.02 |
| cmfb_stability | 88.8369 deg (at least 45) at ss_cold; 18 values from 88.837 to 113.65 |
| model_cut (and its stretch goal), model_cal_time, model_agree | not built yet (signoff/pending): the model |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_routing | not built yet (signoff/pending): the logic's bench and flow |

The project's own rows (design-review findings kept as rows; doc/design_review.rst), same run:

| row | figure as signoff printed it (bound from the architecture's budgets) |
|---|---|
| ca_cm_ripple | 8.6705 mV (at most 20) at ss_cold; 3 values from 7.831 to 8.6705 |
| ca_gm | 2.0393 mS (at least 1.5) at ff_hot; 3 values from 2.0393 to 2.4753 |
| ca_loop_gain | 6.61626 (at least 6) at ff_hot; 18 values from 6.6163 to 9.3783 |
| driver_loop_gain | 32.7287 dB (at least 30) at ff_hot; 18 values from 32.729 to 34.684 |
| ladder_switch_cap | 0 pF (at most 0.3) at tt; 3 values from 0 to 0 |
| hold_droop | 1.29544 mV (at least -2, at most 2) at ff_hot; 3 values from 0.57397 to 1.2954 |
| hold_cm | 0.116561 mV (at least -2, at most 2) at ff_hot; 3 values from 0.048281 to 0.11656 |
| hold_creep | 1.05948 mV (at least -2, at most 2) at ff_hot; 3 values from 0.54493 to 1.0595 |
| hold_equal | 0.900786 mV (at least -2, at most 2) at ff_hot; 3 values from 0.70109 to 0.90079 |
| hold_compare | 1 (at least 1) at tt; 3 values from 1 to 1 |
| hold_compare_mismatch | 1 (at least 1) at tt sample 1; 10 values from 1 to 1 |
| ls_up_delay | 23.34 ns (at most 50) at ss_cold; 12 values from 3.225 to 23.34 |
| ls_up_edge | 4.874 ns (at most 50) at ss_cold; 12 values from 3.9 to 4.874 |
| ls_up_swing | 100 % (at least 95) at tt; 3 values from 100 to 100 |
| ls_up_powerup | 1 (at least 1) at tt; 3 values from 1 to 1 |
| ls_dn_delay | 7.805 ns (at most 50) at ss_cold; 12 values from 0.782 to 7.805 |
| ls_dn_edge | 9.053 ns (at most 50) at ss_cold; 12 values from 0.391 to 9.053 |
| ls_dn_swing | 100 % (at least 95) at tt; 3 values from 100 to 100 |
| ls_dn_powerup | 1 (at least 1) at tt; 3 values from 1 to 1 |
| thd_ca_guard | 0.687363 V (at most 1) at ff_hot; 3 values from 0.65802 to 0.68736 |
| thd_ca_guard_mismatch | 0.712001 V (at most 1) at tt sample 3; 5 values from 0.53268 to 0.712 |
| ca_dc | 0.0163191 V (at most 0.3) at ff_hot; 3 values from 0.011254 to 0.016319 |
| ca_dc_mismatch | 0.0279822 V (at most 0.3) at tt sample 1; 5 values from 0.003626 to 0.027982 |
| servo_stability | 80.4792 deg (at least 45) at ss_cold; 9 values from 80.479 to 81.459 |
| servo_dc_gain | 287.904 (at least 6) at ss_cold; 9 values from 287.9 to 342.01 |
| servo_z150 | 1.5082 % (at most 2) at ff_hot; 9 values from 0.819 to 1.5082 |
| servo_range | 9.90471 uA (at least 8) at ff_hot; 9 values from 9.9047 to 9.9221 |
| servo_settle | 103.141 us (at most 150) at ss_cold; 3 values from 74.608 to 103.14 |

### Calibration on the whole channel

The `calib` bench in the same run: the product logic kscc_cal in Icarus through d_cosim, every analog
block on transistors, the 12 % on electrode A (heavy = 1) or B (heavy = 2). Offset = 150 kHz amplitude of
VOP - VON; touch = |phasor with the 40 fF - phasor without|, reference at codes 0 on a matched panel;
calibration time from reset to done.

| corner | heavy | offset before | offset after | cut | touch ref / after | touch ratio | calibration time | codes s_a s_b r_a r_b |
|---|---|---|---|---|---|---|---|---|
| tt | A | 1.516 V | 47.4 mV | 30.1 dB | 1.85 / 1.70 mV | 0.918 | 1.05 ms | 9 0 0 10 |
| tt | B | 1.515 V | 47.5 mV | 30.1 dB | 1.85 / 1.90 mV | 1.024 | 1.09 ms | 0 9 10 0 |
| ss_cold | A | 1.398 V | 42.6 mV | 30.3 dB | 1.71 / 1.56 mV | 0.911 | 1.05 ms | 9 0 0 9 |
| ss_cold | B | 1.398 V | 42.7 mV | 30.3 dB | 1.71 / 1.75 mV | 1.021 | 1.09 ms | 0 9 9 0 |
| ff_hot | A | 1.645 V | 56.2 mV | 29.3 dB | 2.01 / 1.84 mV | 0.917 | 1.40 ms | 9 0 0 11 |
| ff_hot | B | 1.645 V | 56.4 mV | 29.3 dB | 2.01 / 2.04 mV | 1.018 | 1.12 ms | 0 9 11 0 |

The calibration at tt, heavy = 1 (`make calib`, the same run as the first row): the logic picks electrode
A, sweeps s_a up to the first rise, sweeps r_b from the code expected from s_a, probes the diagonals,
iterates and stops with done. After done the channel settles for 16 drive periods (107 us, the CA's DC
servo) before the touch is measured.

![calibration at tt](doc/calib_tt.png)

### Calibration with mismatch (outside CI)

`make calib-mismatch HEAVY=2` (`signoff sim signoff/kumselfcapcal.toml calib --corner tt --at heavy=2
--samples 3`): the nominal run and three fixed-seed mismatch samples (the kit's MOS, rppd and cmim
mismatch; signoff's fixed-seed samples 1, 2 and 3) at tt, on commit c7d3b36 (2026-12-21, beside the CI run), schematic. Heavy = 2 because it
was the side that calibrated longer at tt in the runs before (1.09 against 1.05 ms).

| run | offset before | offset after | cut | touch ratio | calibration time | codes s_a s_b r_a r_b |
|---|---|---|---|---|---|---|
| nominal | 1.515 V | 47.5 mV | 30.1 dB | 1.024 | 1.09 ms | 0 9 10 0 |
| sample 1 | 1.454 V | 63.9 mV | 27.1 dB | 1.024 | 1.16 ms | 0 8 9 0 |
| sample 2 | 1.353 V | 30.8 mV | 32.9 dB | 1.042 | 1.40 ms | 0 8 10 0 |
| sample 3 | 1.497 V | 100.0 mV | 23.5 dB | 1.049 | 1.12 ms | 0 9 9 0 |

Earlier runs of the same command, kept with their failures (doc/failures.md):
- commit 1b1a12c (default solver, ls_up with one inverter a latch node, touch windows 3 periods after
  done): the nominal run stopped at 1.158 ms and sample 2 at 1.438 ms ("timestep too small"); sample 3's
  post script refused its last window (the record ended 86 ns short of it); sample 1: offset 63.7 mV, cut
  27.2 dB, touch ratio 0.958, 0.81 ms, codes 0 8 9 0.
- commit 6cb5366 (KLU solver, the same ls_up, touch windows 16 periods after done): nominal 47.5 mV, 30.1 dB,
  touch ratio 1.025, 1.09 ms, codes 0 9 10 0; sample 1 63.9 mV, 27.1 dB, 1.032, 0.81 ms, 0 8 9 0; sample 3
  74.0 mV, 26.1 dB, 1.055, 1.05 ms, 0 9 10 0; sample 2 stopped by hand after 36 min of CPU to free the cores
  for the CI run (the same deck in a scratch copy ran through: 30.8 mV, 32.9 dB, 1.045, 1.40 ms, 0 8 10 0).

### Crossings (outside CI)

`make crossings`: each block's shortest bench at ff MOS 85 C 3.135 V, ss MOS with best-case passives
-20 C 3.135 V, and ff MOS with worst-case passives 85 C 3.465 V. All 25 rows met; the table is in
doc/crossings.md.

## Set-up and use

On a fresh machine with the tools below, from the repository's root:

```
make calib     # the main job: Python packages, gm/ID tables, the logic image, then the whole channel
               # calibrating at tt with 12 % on electrode A: prints the codes and the offset before and
               # after, and writes build/plots/calib_tt.png (CA output, codes, holds)
make check     # the tests: pytest on the measurement code, then signoff run on every configuration
```

`.ci/run` installs what the project uses and runs `make check`. Longer records, not in CI:
`make calib-mismatch HEAVY=2` (above) and `make crossings` (doc/crossings.md).

Tools the project needs (not installed by it): ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13
(with libvvp, for d_cosim's ivlng), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with pip, and
`signoff`, the sign-off command that judges every row (`signoff help`). Its last line is the verdict:
only SIGNOFF PASS is signed off. This design ends SIGNOFF OPEN: everything that fails or is not built yet
is on signoff/pending, the list that CI prints.

## Layout of the repository

| path | what |
|---|---|
| spice/ | one block a file (bias, drv_ota, drv_out, pir, ca with its DC servo, magdet, comp, ls_up, ls_dn); spice/channel.spice is the top that the benches include |
| benches/ | plain ngspice decks, one a bench; benches/rtl/ the calib bench's sequencer (bench code) |
| rtl/kscc_cal.sv | the calibration logic |
| kscc/ | product Python: gm/ID tables from ngspice sweeps (`python3 -m kscc.gmid`), waveform measurements (whole-period I/Q phasors, touch as a phasor difference, THD, peaks), bench post scripts, plots |
| tests/ | pytest on known sines and on missing or garbled records; tests/faults/ the planted circuit fault (a patch applied to a copy by signoff's faults check) |
| signoff/ | the configuration, the locked limits (copied, never edited here) and the pending list |
| crossings/ | the configuration of the crossings run (outside CI) |
| doc/ | design-review table (design_review.rst), design failures (failures.md), crossings, plots |

Every device's size comment names its gm/ID point from the tables (`python3 -m kscc.gmid point ...`),
built at `make` time from ngspice DC sweeps at tt, ss_cold and ff_hot (not committed).

## Budgets of time (design review R8, R12)

Measured on this machine (8 cores). One calib run at tt on one core:

- first cut: 47 min 19 s (`signoff sim signoff/kumselfcapcal.toml calib --corner tt --at heavy=1`,
  nothing else running heavily);
- now: 41 to 44 min of CPU for each of the six calib runs in the CI run of commit c7d3b36, with ten to fourteen runs sharing the 8 cores (`make calib-mismatch` ran beside it); not timed alone.

The whole CI (`.ci/run` on a clean clone with an empty HOME): first cut 53 min 50 s; now 74 min 40 s on a clean clone with an empty HOME (commit c7d3b36, `make check` 4476 s; `make calib-mismatch` ran beside it on the same 8 cores), SIGNOFF OPEN.

What changed in between (doc/failures.md has the profile): the level shifters lost their pre-driver
inverters (84 MOS) and got them back (every calibration stop of this round came at a level shifter's slow
edge without them), the detector's resistor units became one device a resistor, the first r sweep starts
at the code expected from s (the calibration ends 0.25 ms sooner in simulated time), and the calib deck
runs the KLU solver (33 against 39 min side by side, it ran through both runs the default solver stopped, but stopped another at ss_cold until the pre-drivers came back); against that, the
CA's DC servo added devices and two 12 pF integrators, the first window moved to 133 us (after the servo
settles) and the after-calibration windows to 107 us after done. Both figures are still over the plan
(20 min a calib run, 30 min for CI): signoff/pending, ci_time.
