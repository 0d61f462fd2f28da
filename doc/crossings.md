# Crossings: each block's shortest bench beyond the three corners of the check

The specification asks, before the corners count as closed, for each block's shortest bench at the
crossings that its ranges allow: slow and cold; fast and hot at low supply; passives against transistors.
These runs are outside CI. Command, from the repository's root of commit 371637d on this machine:
`make crossings` (`signoff run crossings/kumselfcapcal_crossings.toml --only spec`), 34 min 54 s wall
with a CI run and other simulations beside it, 2026-12-22. The output stage drv_out is its extracted
layout (Magic, capacitance only, fingers merged) in every bench that holds it; every other block is its
schematic (ngspice 45, the kit's models and corner libraries).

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

Result: every row met at every crossing (25 of 25), no note of a transient fallback. Nothing stopped
working, so no case became a new row.

| row | limit | unit | ff_hot_lowv | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| driver_thd | at most -36 | dBc | -52.43..-52.13 | -57.33..-57.04 | -52.33..-51.98 |
| thd_ca_guard | at most 1 | V | 0.6785 | 0.6808 | 0.6637 |
| ladder_step | at least 14, at most 26 | ohm | 19.49..21.51 | 16.1..18.22 | 22.62..24.15 |
| ladder_monotonic | at least 1 |  | 1 | 1 | 1 |
| ladder_switch_cap | at most 0.3 | pF | 1e-05 | 0 | 0 |
| driver_stability | at least 45 | deg | 57.32..66.27 | 57.4..64.65 | 58.71..66.4 |
| driver_loop_gain | at least 30 | dB | 31.35..32.8 | 34.68..35.6 | 30.96..32.4 |
| ca_stability | at least 45 | deg | 100.2..104.7 | 97.32..99.89 | 99.96..104.2 |
| ca_loop_gain | at least 6 |  | 6.661..7.62 | 7.961..8.949 | 6.868..7.57 |
| cmfb_stability | at least 45 | deg | 88.75..109.5 | 90.31..110 | 89.87..112.4 |
| servo_stability | at least 45 | deg | 81.06..81.25 | 80.93..81.05 | 80.68..80.9 |
| ca_dc | at most 0.3 | V | 0.01322 | 0.009408 | 0.01964 |
| hold_droop | at least -2, at most 2 | mV | 1.008 | 0.6658 | 1.095 |
| hold_cm | at least -2, at most 2 | mV | 0.09807 | 0.05464 | 0.09761 |
| hold_creep | at least -2, at most 2 | mV | 0.9106 | 0.6403 | 0.913 |
| hold_equal | at least -2, at most 2 | mV | 0.2819 | 0.09814 | 0.2939 |
| hold_compare | at least 1 |  | 1 | 1 | 1 |
| ls_up_delay | at most 50 | ns | 3.846..24 | 4.584..21.98 | 3.275..21.51 |
| ls_up_edge | at most 50 | ns | 4.124..4.433 | 4.155..4.875 | 3.9..4.071 |
| ls_up_swing | at least 95 | % | 100 | 100 | 100 |
| ls_up_powerup | at least 1 |  | 1 | 1 | 1 |
| ls_dn_delay | at most 50 | ns | 0.827..5.899 | 0.926..7.805 | 0.782..4.622 |
| ls_dn_edge | at most 50 | ns | 0.48..5.437 | 0.391..9.053 | 0.452..3.568 |
| ls_dn_swing | at least 95 | % | 100 | 100 | 100 |
| ls_dn_powerup | at least 1 |  | 1 | 1 | 1 |
