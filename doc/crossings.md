# Crossings: each block's shortest bench beyond the three corners of the check

The specification asks, before the corners count as closed, for each block's shortest bench at the
crossings that its ranges allow: slow and cold; fast and hot at low supply; passives against transistors.
These runs are outside CI. Command, from the repository's root of commit 1b1a12c on this machine:
`make crossings` (`signoff run crossings/kumselfcapcal_crossings.toml --only spec`), 17 min 24 s
wall on 8 cores, 2026-12-21. All figures are schematic simulations (ngspice 45, the kit's models and
corner libraries); none is from an extracted layout.

The crossings (the logic supply vddl at its low end where VDD is low):

| name | MOS | rppd, cmim | VDD | temperature | vddl |
|---|---|---|---|---|---|
| ff_hot_lowv | ff | typical | 3.135 V | 85 C | 1.08 V |
| ss_cold_bcs | ss | best case (low R, low C) | 3.135 V | -20 C | 1.08 V |
| ff_hot_wcs | ff | worst case (high R, high C) | 3.465 V | 85 C | 1.32 V |

Benches: ladder (pir), stab_drv and thd (drv_ota, drv_out), stab_ca, stab_cmfb, stab_servo and ca_dc (ca),
magdet (magdet, comp, ls_dn and three ls_up), ls_up and ls_dn; bias under all. The limits are the
specification's rows and the project's own (signoff/kumselfcapcal.toml), the same as at the corners.
Each cell is the value, or the least..greatest of the values the bench printed for that row.

Result: every row met at every crossing (25 of 25). Nothing stopped working, so no case became a new row.
One note: stab_drv reached one of its operating points only through ngspice's transient fallback (the
rows from it are met; the same note stands at the corners, on signoff/pending).

| row | limit | unit | ff_hot_lowv | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| driver_thd | at most -36 | dBc | -52.93..-52.59 | -57.88..-57.59 | -52.8..-52.4 |
| thd_ca_guard | at most 1 | V | 0.679 | 0.6815 | 0.664 |
| ladder_step | at least 14, at most 26 | ohm | 19.49..21.51 | 16.1..18.22 | 22.62..24.15 |
| ladder_monotonic | at least 1 |  | 1 | 1 | 1 |
| ladder_switch_cap | at most 0.3 | pF | 1e-05 | 0 | 0 |
| driver_stability | at least 45 | deg | 57.18..66.48 | 57.6..64.88 | 58.63..66.63 |
| driver_loop_gain | at least 30 | dB | 31.7..33.01 | 35.06..35.83 | 31.28..32.59 |
| ca_stability | at least 45 | deg | 100..104.5 | 97.17..99.7 | 99.83..104.1 |
| ca_loop_gain | at least 6 |  | 6.668..7.629 | 7.97..8.959 | 6.875..7.578 |
| cmfb_stability | at least 45 | deg | 88.92..109.6 | 90.6..110.2 | 89.97..112.6 |
| servo_stability | at least 45 | deg | 81.06..81.25 | 80.92..81.04 | 80.67..80.9 |
| ca_dc | at most 0.3 | V | 0.01323 | 0.00936 | 0.01966 |
| hold_droop | at least -2, at most 2 | mV | 1.012 | 0.6657 | 1.097 |
| hold_cm | at least -2, at most 2 | mV | 0.09907 | 0.0578 | 0.09518 |
| hold_creep | at least -2, at most 2 | mV | 0.8398 | 0.5753 | 0.8582 |
| hold_equal | at least -2, at most 2 | mV | 0.9198 | 0.6612 | 1.02 |
| hold_compare | at least 1 |  | 1 | 1 | 1 |
| ls_up_delay | at most 50 | ns | 3.865..32.9 | 4.928..28.99 | 3.066..29.5 |
| ls_up_edge | at most 50 | ns | 4.001..12.52 | 4.818..10.21 | 3.587..11.95 |
| ls_up_swing | at least 95 | % | 100 | 100 | 100 |
| ls_up_powerup | at least 1 |  | 1 | 1 | 1 |
| ls_dn_delay | at most 50 | ns | 0.827..5.899 | 0.926..7.805 | 0.782..4.622 |
| ls_dn_edge | at most 50 | ns | 0.48..5.437 | 0.391..9.053 | 0.452..3.568 |
| ls_dn_swing | at least 95 | % | 100 | 100 | 100 |
| ls_dn_powerup | at least 1 |  | 1 | 1 | 1 |

## Rerun after the level shifter's pre-drivers came back

The table above ran ls_up with one output inverter on each latch node. Its pre-driver inverters came back
later (doc/failures.md), and the two benches that hold ls_up were run again at the three crossings on the
restored cell: `signoff sim crossings/kumselfcapcal_crossings.toml ls_up --corner
ff_hot_lowv,ss_cold_bcs,ff_hot_wcs` and the same for magdet (2026-12-21, schematic). Every row met:

| row | limit | unit | ff_hot_lowv | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| ls_up_delay | at most 50 | ns | 3.846..24.00 | 4.584..21.98 | 3.275..21.51 |
| ls_up_edge | at most 50 | ns | 4.124..4.433 | 4.155..4.875 | 3.9..4.071 |
| ls_up_swing | at least 95 | % | 100 | 100 | 100 |
| ls_up_powerup | at least 1 |  | 1 | 1 | 1 |
| hold_droop | at least -2, at most 2 | mV | 1.010 | 0.6665 | 1.097 |
| hold_cm | at least -2, at most 2 | mV | 0.09894 | 0.05777 | 0.09518 |
| hold_creep | at least -2, at most 2 | mV | 0.8980 | 0.6289 | 0.9027 |
| hold_equal | at least -2, at most 2 | mV | 0.8694 | 0.6178 | 0.9632 |
| hold_compare | at least 1 |  | 1 | 1 | 1 |

The other benches of the table hold the level shifters only with their inputs static (the whole channel
with its codes held) and were not run again at the crossings; at the three corners the CI run of this
round ran every bench on the restored cell (README).

