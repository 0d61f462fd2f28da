# Design review: findings and the runs that show them fixed

Two reviews of the plan were read into the design: the first (findings R1 to R9, each fixed in the
architecture before any circuit) and a second reading of the plan and the specification (three
cases). Each row below names the bench or test that shows the finding fixed, its figure and the run
that gave it. All figures are schematic simulations (ngspice 45, IHP SG13G2 models, junction areas and
wire-load estimates); none is from an extracted layout yet. "CI run" means `signoff run
signoff/kumselfcapcal.toml` as `.ci/run` calls it (`make check`), at the corners the row names.

## First review (R1 to R9)

| finding | bench or test | figure | result | run |
|---|---|---|---|---|
| R1 THD bench overloaded the CA | `thd` with the load that code 31 balances (388.5 pF behind 995 ohm on A, 280 pF / 1380 ohm on B); own row `thd_ca_guard` (CA differential peak, 1 V) | ca_diff_peak_v 0.62 / 0.65 / 0.64 V (tt / ss_cold / ff_hot); thd_dbc -54.7 / -55.9 / -53.0 dBc | fixed at the corners; with mismatch (row `thd_ca_guard_mismatch`, 5 samples) 0.84..1.59 V: open, on signoff/pending (DC offset of the output stage, not the R1 overload) | CI run |
| R2 mismatch at the pad reversed the phase | `calib` places the 12 % and the touch at the electrode node behind Rp through 5 ohm bench switches (read in the deck); rows main_cut at heavy = 1 and 2 | cut_db 30.30 dB (heavy = 1), 30.31 dB (heavy = 2) at tt; the logic picks s on the heavy side and r on the light side at every corner (codes in the README) | fixed | CI run |
| R3 feedback networks draw CM current that the driver splits | own row `ca_cm_ripple` (CA output CM ripple over the full 2.4 Vpp input swing, real driver holding the CM) | 8.69 / 9.57 / 8.58 mV (budget 20 mV) | fixed in the CA; the model half of R3 (model_agree) comes with the model: pending | CI run |
| R4 touch as an amplitude difference | pytest `tests/test_measure.py::test_touch_is_phasor_difference` (touch at 90 and 180 deg to a residual 40 times larger) | phasor answer equals the touch to 1e-6; the scalar answers 0 and -1 are shown wrong in the same test | fixed in kscc.measure / kscc.post | `make pytest` |
| R5 CA loop gain against power, and its beta | `stab_ca` with the panel's beta at r = 0 and 15 and input CM 0.45, 1.65, 2.85 V; own rows `ca_gm` and `ca_loop_gain`; row power | pm_deg 101.1..110.9 deg; gm_min 2.02 / 2.21 / 1.81 mS; lg150 5.40 / 6.15 / 4.60 (worst of 6 cases); power 3.21 mW at tt | PM and gm fixed; loop gain at 150 kHz under the budget of 6 at tt and ff_hot: open, on signoff/pending | CI run |
| R6 ladder switch capacitance moves with the code | `ladder`: capacitance change across codes at 150 kHz over CM 0.45..2.85 V, own row `ladder_switch_cap` | 0 pF nominal at every corner (each bypass TG has a same-size complementary dummy); at most 0.016 pF over 20 mismatch samples | fixed | CI run |
| R7 hold droop at ff_hot, CM ripple in a max() detector | `magdet` (detector + comparator + ls_dn in slot timing); own rows `hold_droop`, `hold_cm`, `hold_compare`; offset and main_touch at every corner | droop 0.52 / 0.31 / 0.48 mV (budget 2 mV); CM error 0.02 / 0.02 / 0.03 mV; a 7 mV held difference decided both ways at every corner | fixed | CI run |
| R8 calibrations may not fit CI | calib wall time and whole-CI time measured and recorded in the README; bench `minutes` set from them | calib 47 min on one core at tt; CI 54 min on 8 cores | measured and recorded; over the plan (20 min, 45 min): on signoff/pending (ci_time) | CI run; `signoff sim ... calib --corner tt` |
| R9 single-code sweeps stop one diagonal short | rtl/kscc_cal.sv probes (s+1, r+1) and (s-1, r-1) at the end of each iteration; the calib run shows a diagonal probe taken (docs/calib_tt.png) | the logic-bench case with a diagonal optimum and the model's stretch row come with the logic bench and the model | the probe is built and runs on transistors; its own test is pending (logic_testbench) | CI run, tt |

## Second review (three cases)

1. **The CA's CMFB budget omitted the tail current that moves between its input pairs.** The case held
   for the plan: the CA's steered tail (183 uA at tt) moves wholly between the pairs over the 0.45..2.85 V
   input swing, so with fixed folding sources each output's CM current would swing by about +-90 uA,
   four times the 23 uA the CMFB was budgeted for (by analysis; the fixed-source variant was not
   simulated). Fixed in the circuit: each pair's tail current is mirrored into the folding sources of the
   other rail, so the cascode branches carry 73..76 uA at every input CM (scratch DC sweep, all corners).
   Kept as rows `ca_cm_ripple` (8.58..9.57 mV over the full swing against 20 mV) and `ca_gm`
   (1.81..2.21 mS against 1.5 mS), with the real driver swinging XA and XB 2.4 Vpp.
2. **The driver's first stage had no input pair that works over its 2.4 V swing.** The case held for the
   plan: both drv_ota inputs ride 0.45..2.85 V and the plan gave drv_ota a plain or
   differential-difference pair (by reading; a single-pair variant was not simulated). Fixed in the
   circuit: complementary NMOS and PMOS pairs with the tail steered from the PMOS to the NMOS pair above
   about 1.62 V, both summed into the folded-cascode stage that feeds the class-AB control. Kept as row
   `driver_loop_gain`: 32.7..34.7 dB at 150 kHz at VDRV 0.45, 1.65 and 2.85 V, codes 0 and 31, every
   corner (budget 30 dB); a scratch sweep of 15 levels from 0.45 to 2.85 V at ss_cold gave 33.7..35.1 dB.
   The handover distortion is inside the THD row: -53.0 dBc worst (stretch -46 met).
3. **The ladder bench could skip the common mode where the bypass resistance is highest.** The case held:
   the smallest step of the ladder lies between the plan's three levels, at 2.25 V at tt and 2.05 V at
   ss_cold (own figure step_min_cm_v). Fixed in the bench: the ladder bench sweeps the common mode from
   0.45 to 2.85 V in 0.1 V steps and holds the smallest and largest step and monotonicity over the whole
   sweep (rows ladder_step, ladder_monotonic, ladder_step_mismatch). With PMOS wells tied to the signal
   and Wp/Wn = 4 the steps stay at 17.6..23.3 ohm over the sweep at all corners, and 18.6..22.3 ohm over
   20 mismatch samples (limits 14..26 ohm).
