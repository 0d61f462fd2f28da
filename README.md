# kumselfcapcal

A fully-differential self-capacitance receiver channel for touch controllers, on IHP SG13G2 (sg13_hv
MOS, rppd, cap_cmim; 3.3 V +-5 %, -20 to 85 C). One channel senses an electrode pair. At start-up it
cancels the panel's self-capacitance mismatch (up to 12 % of 280 pF) so that a 40 fF touch stays
readable: the input common-mode feedback (ICMFB) driver's output is split per electrode into binary
segments that supply unequal currents, and a series resistor ladder per input matches the RC phase.
A calibration logic (SystemVerilog, 1.2 V) picks the heavy electrode, checks its comparator, takes
coarse steps of both codes together, then sweeps along the diagonal, the signed resistor code and the
drive code until the point is confirmed, with the charge amplifier's DC servo held.

Every analog block is a hand-sized transistor schematic, and the logic runs in ngspice's d_cosim through
Icarus, calibrating the whole channel at every corner. The segmented output stage drv_out is drawn (a
KLayout script with the kit's PCells, common centroid), DRC-clean and LVS-matched, and every channel bench
simulates its extracted netlist. A continuous Verilog-A model of the channel (OpenVAF), whose parameters
come from block simulations at each corner, calibrates with the same logic in seconds and agrees with the
transistors; the long records run on it. The logic has its own self-checking Icarus bench against a
behavioural copy of the model and is routed through the kit's stock OpenROAD flow. The datasheet,
[doc/datasheet.md](doc/datasheet.md), is generated from a whole CI run (`make datasheet`,
kscc/datasheet.py): every row of both configurations with its value by corner, limit, netlist and run,
the pins, the operating conditions and the main curves (doc/ds_*.png).

## Block diagram

```
 VDRV (150 kHz, 1.65 V +- 1.2 V) --> drv_ota --PG/NG--> drv_out --+-- XA (80 + s_a units) -- pir A (r_a) -- PAD_A -- Rp -- Cp (electrode A)
                       ^  CM of XA, XB (split input devices)      +-- XB (80 + s_b units) -- pir B (r_b) -- PAD_B -- Rp -- Cp (electrode B)
                       +------------------------------------------+
 XA, XB --> ca: folded cascode, complementary steered input, RFB 200k || CFB 20p, CMFB --> VOP, VON
            + DC servo: VOP - VON integrated on 12 pF, current sources back into XA, XB (the driver's DC); held while HOLD
 VOP, VON --> magdet (differential rectifier, holds HA/HB, roles swap; window latch PK_RST .. CMP_CLK) --> comp (StrongARM + SR latch)
 comp --> ls_dn --> kscc_cal (1.2 V logic, 1.2 MHz) --> ls_up x 22 --> s_a, s_b, r_a, r_b, PK_RST, PK_SEL, CMP_CLK, HOLD
                    kscc_cal servo_hold --> LHOLD --> HOLD: the DC servo held from reset release to done
                    kscc_cal --> done, err (1.2 V status: calibration ended; comparator check failed, codes 0)
 bias: mirrors from the 10 uA IREF; VCM = VDD/2
```

## Results

Command of every figure in this section: `signoff run signoff/kumselfcapcal.toml` (run by `make check`
and so by `.ci/run`), at the row's corners (tt 3.3 V 27 C, ss_cold 3.135 V -20 C, ff_hot 3.465 V 85 C)
and its fixed-seed mismatch samples; the value is the worst, with the range the run printed. ngspice 45
with the kit's models. Netlists: the output stage drv_out is its extracted layout (Magic, capacitance
only, the fingers of each drawn instance merged: below) in every bench that holds it; every other block
is its schematic (spice/*.spice, with junction areas and estimated wire loads). The column "netlist"
says which: "drv_out extracted" means the rest of that bench is schematic; "model" is the Verilog-A model
with its parameters from that corner's block simulations (below, Channel model). signoff's words "met on
the schematic" mean that the configuration (kind models) has no layout of its own to judge a row on; the
column says what was simulated. Run of 2026-12-23 on commit 333d05d (`.ci/run` on a clean clone with an
empty HOME): SIGNOFF PASS for both configurations. The run of commit 4b429d8 before it printed the same
values (spec/values.csv of both configurations byte for byte).

| row | figure as signoff printed it: worst value (limit) where; range over corners, heavy sides and samples | netlist |
|---|---|---|
| model_cut | 30.1775 dB (at least 20) at tt | model |
| model_cut_stretch | stretch row (gates nothing), met on the schematic: 30.1775 dB (at least 26) at tt | model |
| model_cal_time | 0.8892 ms (at most 8) at ff_hot; 3 values from 0.7692 to 0.8892 | model |
| offset | 0.0594456 V (at most 0.8) at ff_hot heavy=1; 6 values from 0.041223 to 0.059446; the 150 kHz amplitude of VOP - VON, not its peak (which adds the servo's DC and the harmonics) | drv_out extracted |
| driver_thd | -53.0902 dBc (at most -36) at ff_hot; 6 values from -56.092 to -53.09 | drv_out extracted |
| driver_thd_stretch | stretch row (gates nothing), met on the schematic: -53.0902 dBc (at most -46) at ff_hot; 6 values from -56.092 to -53.09 | drv_out extracted |
| ladder_step | 23.308 ohm (at least 14, at most 26) at ss_cold; 6 values from 17.573 to 23.308 | schematic |
| ladder_monotonic | 1 (at least 1) at tt; 3 values from 1 to 1 | schematic |
| noise | 4.21191 pA/rtHz (at most 20) at tt | drv_out extracted |
| power | 3.7696 mW (at most 6) at tt | drv_out extracted |
| model_agree | 1.47775 % (at most 15) at tt; 3 values from 0.8476 to 1.4777 | model against transistors (drv_out extracted) |
| main_cut | 29.9009 dB (at least 20) at tt heavy=2; 2 values from 29.901 to 30.097 | drv_out extracted |
| main_touch | 0.872807 (at least 0.8) at ss_cold heavy=1; 6 values from 0.87281 to 1.0523 | drv_out extracted |
| driver_stability | 53.9828 deg (at least 45) at tt; 18 values from 53.983 to 66.349 | drv_out extracted |
| ca_stability | 96.9173 deg (at least 45) at ss_cold; 18 values from 96.917 to 104.19 | drv_out extracted |
| cmfb_stability | 88.732 deg (at least 45) at ss_cold; 18 values from 88.732 to 113.26 | drv_out extracted |
| ladder_step_mismatch | 22.268 ohm (at least 14, at most 26) at tt sample 15; 40 values from 18.6 to 22.268 | schematic |
| driver_thd_mismatch | -51.3908 dBc (at most -36) at tt sample 1; 10 values from -55.44 to -51.391 | drv_out extracted |
| logic_bench | 0 (at most 0) at tt | logic (Icarus, behavioural channel at tt) |
| logic_reset | 0 (at most 0) at tt | logic (Icarus) |
| flow_setup | 82.0273 ns (at least 0) at tt | logic, routed (stock OpenROAD flow, slow and fast Liberty) |
| flow_hold | 0.1238 ns (at least 0) at tt | logic, routed (stock OpenROAD flow, slow and fast Liberty) |
| flow_routing | 0 (at most 0) at tt | logic, routed (stock OpenROAD flow, slow and fast Liberty) |

The project's own rows (design-review findings kept as rows; doc/design_review.rst), same run:

| row | figure as signoff printed it (bound from the architecture's budgets) | netlist |
|---|---|---|
| ca_cm_ripple | 8.673 mV (at most 20) at ss_cold; 3 values from 7.831 to 8.673 | drv_out extracted |
| ca_gm | 2.03873 mS (at least 1.5) at ff_hot; 3 values from 2.0387 to 2.4753 | drv_out extracted |
| ca_loop_gain | 6.60966 (at least 6) at ff_hot; 18 values from 6.6097 to 9.3677 | drv_out extracted |
| driver_loop_gain | 32.3432 dB (at least 30) at ff_hot; 18 values from 32.343 to 34.47 | drv_out extracted |
| ladder_switch_cap | 0 pF (at most 0.3) at tt; 3 values from 0 to 0 | schematic |
| hold_droop | 1.29405 mV (at least -2, at most 2) at ff_hot; 3 values from 0.57262 to 1.294 | schematic |
| hold_cm | 0.115624 mV (at least -2, at most 2) at ff_hot; 3 values from 0.0481 to 0.11562 | schematic |
| hold_creep | 1.0712 mV (at least -2, at most 2) at ff_hot; 3 values from 0.55253 to 1.0712 | schematic |
| hold_equal | 0.319524 mV (at least -2, at most 2) at ff_hot; 3 values from 0.10591 to 0.31952 | schematic |
| hold_compare | 1 (at least 1) at tt; 3 values from 1 to 1 | schematic |
| hold_compare_mismatch | 1 (at least 1) at tt sample 1; 10 values from 1 to 1 | schematic |
| ls_up_delay | 23.34 ns (at most 50) at ss_cold; 12 values from 3.225 to 23.34 | schematic |
| ls_up_edge | 4.874 ns (at most 50) at ss_cold; 12 values from 3.9 to 4.874 | schematic |
| ls_up_swing | 100 % (at least 95) at tt; 3 values from 100 to 100 | schematic |
| ls_up_powerup | 1 (at least 1) at tt; 3 values from 1 to 1 | schematic |
| ls_dn_delay | 7.805 ns (at most 50) at ss_cold; 12 values from 0.782 to 7.805 | schematic |
| ls_dn_edge | 9.053 ns (at most 50) at ss_cold; 12 values from 0.391 to 9.053 | schematic |
| ls_dn_swing | 100 % (at least 95) at tt; 3 values from 100 to 100 | schematic |
| ls_dn_powerup | 1 (at least 1) at tt; 3 values from 1 to 1 | schematic |
| thd_ca_guard | 0.686971 V (at most 1) at ff_hot; 3 values from 0.65746 to 0.68697 | drv_out extracted |
| thd_ca_guard_mismatch | 0.804495 V (at most 1) at tt sample 4; 5 values from 0.56918 to 0.80449 | drv_out extracted |
| ca_dc | 0.0163107 V (at most 0.3) at ff_hot; 3 values from 0.011147 to 0.016311 | drv_out extracted |
| ca_dc_mismatch | 0.0768409 V (at most 0.3) at tt sample 2; 5 values from 0.050087 to 0.076841 | drv_out extracted |
| servo_stability | 80.4843 deg (at least 45) at ss_cold; 9 values from 80.484 to 81.465 | drv_out extracted |
| servo_dc_gain | 280.334 (at least 6) at ss_cold; 9 values from 280.33 to 332.41 | drv_out extracted |
| servo_z150 | 1.5081 % (at most 2) at ff_hot; 9 values from 0.819 to 1.5081 | drv_out extracted |
| servo_range | 9.90357 uA (at least 8) at ff_hot; 9 values from 9.9036 to 9.9214 | drv_out extracted |
| servo_settle | 103.339 us (at most 150) at ss_cold; 3 values from 74.631 to 103.34 | drv_out extracted |
| step_tail | 0.970646 mV (at most 1) at ss_cold; 3 values from 0.3947 to 0.97065 | drv_out extracted |
| code_dc_mismatch | 148.274 mV (at most 300) at tt sample 1; 5 values from 22.776 to 148.27 | drv_out extracted |
| cal_time | 0.88915 ms (at most 1) at ff_hot heavy=2; 6 values from 0.76915 to 0.88915 | drv_out extracted |
| model_agree_cal | 12.8698 % (at most 15) at ss_cold; 3 values from 0.52845 to 12.87 | model against transistors (drv_out extracted) |

### Calibration on the whole channel

The `calib` bench in the same run: the product logic kscc_cal in Icarus through d_cosim, every analog
block on transistors (drv_out extracted, the rest schematic), the 12 % on electrode A (heavy = 1) or B
(heavy = 2). Offset = the 150 kHz amplitude of VOP - VON (row offset reports this amplitude, not the
peak of VOP - VON, which adds the servo's DC and the harmonics); touch = |phasor with the 40 fF - phasor
without|, reference at codes 0 on a matched panel; calibration time from reset to done.

| corner | heavy | offset before | offset after | cut | touch ref / after | touch ratio | calibration time | codes s_a s_b r_a r_b |
|---|---|---|---|---|---|---|---|---|
| tt | A | 1.517 V | 47.4 mV | 30.1 dB | 1.85 / 1.66 mV | 0.895 | 0.849 ms | 9 0 0 10 |
| tt | B | 1.514 V | 48.4 mV | 29.9 dB | 1.85 / 1.91 mV | 1.032 | 0.849 ms | 0 9 10 0 |
| ss_cold | A | 1.400 V | 41.2 mV | 30.6 dB | 1.71 / 1.49 mV | 0.873 | 0.769 ms | 9 0 0 9 |
| ss_cold | B | 1.397 V | 45.1 mV | 29.8 dB | 1.71 / 1.80 mV | 1.052 | 0.769 ms | 0 9 9 0 |
| ff_hot | A | 1.647 V | 59.4 mV | 28.9 dB | 2.01 / 1.82 mV | 0.908 | 0.849 ms | 9 0 0 10 |
| ff_hot | B | 1.644 V | 56.7 mV | 29.2 dB | 2.01 / 2.05 mV | 1.021 | 0.889 ms | 0 9 11 0 |

In the run at tt with heavy = 1 (its run.log prints the codes at every change), the logic picks
electrode A, checks the comparator with 8 units on B twice (the CA saturates there), takes the coarse
line (5, 5), (9, 9), (13, 13), steps back to (10, 10) and along the diagonal to (9, 9), tries r_b 13 and
5, steps to 10 and tries 11, confirms s_a (10 and 8), confirms the diagonal ((10, 11) and (8, 9)), and
stops with done. After done the channel
settles for 16 drive periods (107 us, the CA's DC servo) before the touch is measured. The plot below is
of `make calib-tr` (`signoff sim signoff/kumselfcapcal.toml calib --corner tt --at heavy=1`) on commit
e4b5e79, the same logic with a 100 ns step limit: the same codes and 0.849 ms.

![calibration at tt](doc/calib_tt.png)

### Calibration logic (rtl/kscc_cal.sv)

One slot is 48 clocks (40 us at 1.2 MHz, six drive periods, so every code change lands on the same drive
phase): new codes, 28 clocks of settling, the written hold reset, two drive periods of detection, the
comparator's strobe and its result read in the slot's last clock. A coarse trial, and the slot after a
coarse search, settle 8 clocks more (56 clocks), as the tail bench sizes them. The DC servo's integrator
is held from reset release to done (servo_hold), so a code step leaves no slow tail. The sequence: codes 0
(forced), s = 1 on A (channel select), the comparator check, a coarse line (s + 4, r + 4) up to the
first rise; then iterations of a diagonal sweep, an r sweep (signed r, -15..15: below zero the ladder
of the heavy electrode; coarse trials of +-4 in the first) and an s sweep, each sweep starting with a
forced measurement of the best. It stops when the s, r and diagonal phases have each ended on the point
(confirmation), on a cycle (an iteration that ends on codes that an iteration started from), after four
iterations or 188 slots. Then done rises and the codes hold.

- Comparator check (design review R28): after the channel select, 8 drive units on the light side, a code
  10 % of the panel worse than the best so far whatever the mismatch, is measured against each hold (the
  best point is measured again between the two, which swaps the holds' roles). A working comparator
  rejects it both times; one stuck at 0 or 1 accepts it in one of the roles, and the logic ends at once
  with codes 0, done and err high. Three slots (120 us).
- Reset: rst_n asserts at once and is released inside through two flip-flops, so a power-on reset that
  knows nothing of the clock releases every register on one edge.

Self-checking bench (`make logic`, the command bench `logic`: tests/logic/run.sh, about 15 s in Icarus):
the logic against a behavioural channel, kscc_chan_bhv.sv, with the Verilog-A model's equations as a
150 kHz phasor. Its tt parameters are in tests/cases/logic/model_tt.svh, generated by
tests/logic/make_params.py from the parameter file of `make calib`. tests/logic/va_check.py compares the
behavioural channel with the Verilog-A model at 22 fixed codes: amplitude within 0.27 % and peak within
0.58 % up to 2.5 V of output, and up to 3.8 % in deep saturation. Both put the optimum of 12 % on A at
(9, 9). Cases (tests/cases/logic/cases.txt):

- either side heavy, 0 to 12 % and Rp 1000 to 1800 ohm; each ends at its landscape's best point;
- series resistance 6 and 12 % high on either electrode, alone (r below zero) and with 12 % of
  capacitance on either side; where the ladder's 15 steps can't reach, judged against the lattice's best
  within reach;
- the coarse step at both ends of the range (2 % and 40..42 % of mismatch);
- the stops: confirmation, a cycle, the slot budget;
- two diagonal optima (R9), where single-code sweeps stop one diagonal step short;
- four ties (R21), each decided by the written hold and the offset's sign, ending on one of the two codes;
- the comparator stuck at 0 and at 1: codes 0, err and done after 5 slots;
- resets in the check, the sweeps and after done, and the reset synchroniser (reset_sync: the clocks from
  release to the first strobe, R32);
- 130 adversarial comparators (LFSR and worst-case answers);
- codes held over 50,000 clocks after done;
- the worst time from reset to done (a comparator that says "better" at every trial) against the
  analytic bound of 7.649 ms and the specification's 8 ms.

Listed misses (tests/cases/logic/misses.txt) are printed with their reason and left out of the figure:
reset_r, whose reset slot was placed for the longer sequence before and now falls after done.

Every run is monitored every clock for codes in range with no wrap, and for the slot's timing. The reset
test (tests/logic/tb_reset.sv) counts unknown output bits from power-up with every register unknown:
0 of 24 in all 10 reads. The planted fault kscc_cal_better_inverted (the sense of `better` inverted in the
downward s sweep) makes the bench print failures = 112 (30 of 41 cases).

Flow (`make flow`, the command bench `flow`: flow/run.sh, flow/config.mk, flow/constraint.sdc): the
kit's stock OpenROAD flow on ihp-sg13g2 at 1.2 MHz, CORNERS = slow fast, a 5 % derate, inputs at 50 %
and outputs at 90 % of the period, CTS_CLUSTER_SIZE 8 and CTS_BUF_DISTANCE 50, the routing tracks on
the cells' grid. In the CI run of commit 333d05d: 1177 cells after synthesis, 1223 placed and routed
(106 flip-flops, 27 clock buffers and 6 clock inverters, 129 repair buffers) plus 2322 fillers, a 235 um
square die at 42 % utilisation, 262 s of wall time on 2 cores (319 s in the run of commit 4b429d8). The timing margin is large at 1.2 MHz:
worst setup slack 82.0 ns against an output's 90 % delay budget, worst hold slack 0.12 ns, 0 routing
violations, 0 slew, capacitance and fanout violations.

### Drawn output stage (drv_out)

![drv_out layout](doc/drv_out_layout.png)

`layout/drv_out.py`, a KLayout script with the kit's PCells (nmosHV, pmosHV, cmim) placed one at a time
and wired by hand-set coordinates, draws build/gds/drv_out.gds (`make gds`; the picture: `make
layout-png`). 320.2 um by 78.5 um, 25,136 um2 (signoff's area figure). Left to right: the four 1 pF Miller capacitors 2 x 2 (PG's pair on top,
NG's below, output A's left and B's right; each pair's top plates joined on TopMetal1), the Metal4
verticals of XA, XB, PG and NG, the PMOS array over the NMOS array, the Metal4 verticals of the 20 group
gate nets, and a column of ten switch cells (one per output and group, its six gate switches). Each
array is two rows around a channel of Metal3 tracks, one a net (the base gate, XA, XB, the group
gates); row 0's Metal2 stubs land on the lower set of tracks and row 1's on the upper set, so no two
stubs meet. Sources run to the guard ring (p+ to VSS round the NMOS array, n+ to VDD in the NWell round
the PMOS array); a 2-finger dummy with every terminal on the rail ends each row.

Segments: per output and type the base as 8 segments of 10 fingers (u), groups 16, 8 and 4 as four
segments of 4, 2 and 1 fingers, groups 2 and 1 whole: 88 segments, 60 switches and 8 dummies, 156 MOS
(444 unit fingers). Both arrays use one pattern; row 0, left to right:

    D Au Bu A16 B16 Au Bu A8 B8 A4 B4 A2 B1 A4 B4 A8 B8 Au Bu A16 B16 Au Bu D
    row 1 = row 0 turned 180 degrees about the array's centre, groups 2 and 1 exchanged between the
    outputs:  D Bu Au B16 A16 Bu Au B8 A8 B4 A4 A1 B2 B4 A4 B8 A8 Bu Au B16 A16 Bu Au D

so every segment of the base and of groups 16, 8 and 4 has its twin point-mirrored (a linear gradient in
x or y moves no group's weight and not the A:B ratio), and groups 2 and 1 stand beside the centre. The
script prints each group's finger-weighted centroid against the centre: 0 for the base and groups 16, 8,
4 of both outputs; 0.08 um for all of an output's fingers (groups 2 and 1).

Extraction: Magic through `signoff extract` (capacitance only) gives one transistor a finger (520);
kscc/pex.py merges the fingers of each drawn instance (the instance table the script writes beside the
GDS) into one device of ng fingers, keeping every capacitor and net: build/pex/drv_out.spice, 156 MOS,
the netlist that signoff checks against the schematic and every bench simulates (`make pex`). The
capacitors on each net, summed from that netlist: PG 280 fF, NG 323 fF, XA 295 fF, XB 252 fF, the
largest group gate (GPA4, GNA4) 108..110 fF. The channel's estimated wire loads on PG and NG (80 fF each)
are gone, since the extraction holds the gates' wiring across both arrays; those on XA and XB (60 fF, the runs to the ladders and the CA), VOP, VON and
the pads stay. One calibration at tt with the extracted stage took 50 min 52 s (50 min of CPU, eight
ngspice runs on the 8 cores): the channel holds 687 MOS against 615 with the schematic stage.

`signoff run signoff/drv_out.toml` (run by `make check`, commit 333d05d), drv_out extracted alone
in its bench (drv_ota, bias, the ladders and the CA as schematic loads):

| row | figure as signoff printed it | netlist |
|---|---|---|
| strength_step | 1.25893 % (at least 0.625, at most 1.875) at ss_cold; 368 values from 1.2533 to 1.2589 | drv_out extracted |
| strength_monotonic | 0.628024 % (at least 0) at tt sample 5; 5 values from 0.62802 to 1.0022 | drv_out extracted |

Checks of that run: lock PASS (0 s); drc PASS (27 s); lvs PASS (11 s); pex PASS (11 s); lef N/A; spec PASS (672 s); rebuilt N/A; goals N/A; faults PASS (6 s); verdict PASS.

### Channel model (Verilog-A)

model/*.va, one module a file, compiled by OpenVAF into build/model/*.osdi (`make model`), continuous-time
constructs only (ddt, tanh, smooth thresholds); the discrete behaviour stays in the product logic kscc_cal,
which runs in d_cosim as on transistors:

| module | what it computes |
|---|---|
| kscc_panel | Rp from the pad to the electrode node, Cp there; the mismatch and the touch capacitors behind 5 ohm switches closed smoothly by their control voltages |
| kscc_drv | a CM loop i = g0 / (1 + s / 2 pi fp) (VDRV - (V_XA + V_XB) / 2) whose whole current, panel and feedback networks alike, splits (80 + w_a(s_a)) : (80 + w_b(s_b)) (design review R3), w the sum of the groups that are on; output conductance go n / 80 and capacitance co a side |
| kscc_pir | R(code) = r0 + sum of the bit steps that are in, shunt C(code) = c0 + sum, CX(code) of it at the driver end and the rest at the pad |
| kscc_ca | VOD = vsat tanh(A(s) (V_XA - V_XB) / vsat), A(s) = a0 / (1 + s a0 / 2 pi fu); RFB || CFB from VON to XA and VOP to XB; the DC servo's current VOD / rfb x 2 pi fservo / s, held while HOLD is high; input capacitance cin a side; outputs at vcm +- VOD / 2 |
| kscc_magdet | held level h(peak of VOP - VON), piecewise linear through the extracted table (floor and slope kept: design review R17); the window latch set by PK_RST and cleared by CMP_CLK, the written hold charged through a smooth diode, reset, droop |
| kscc_comp | a regenerative decision on HA - HB - offset at CLK's rise, held while CLK is low |

Parameters, at the bench's corner: kscc/modelfit.py runs five block decks (benches/model/param_*.sp)
through signoff's $SIGNOFF_HEADER and $SIGNOFF_NETLIST (drv_out extracted, the rest schematic) and fits
them: each output's group weights from the 150 kHz current ratios at codes 0 and 2^k, the CM loop's
transconductance and pole with the outputs at AC ground, the output conductance from a differential
drive; the ladder's R and C at every code averaged over the drive's common mode; the CA's networks from
the current through its loop-break ports, A(f) at 1.5 Hz and 150 kHz, the limit from a DC sweep, the
servo's corner; the detector's held level at the strobe for eight peaks in slot timing and its droop; the
comparator's offset by a bisection of ten strobes. It writes model_params.spice in the run folder and
nothing else (no cache); a missing, short or garbled record raises (tests/test_modelfit.py: known answers,
a doubled or negated parameter, missing and garbled records).

| parameter (model_params.spice of the CI run) | tt | ss_cold | ff_hot |
|---|---|---|---|
| drive weights of groups 1, 2, 4, 8, 16 (output A; B within 1e-4) | 1.0000 2.0000 4.0002 8.0005 16.0009 | 1.0000 2.0000 4.0003 8.0006 16.0011 | 1.0000 2.0000 4.0002 8.0004 16.0008 |
| CM loop g0 / pole / output conductance / output capacitance | 3.52 S / 4.11 kHz / 5.90 uS / 2.50 pF | 3.56 S / 3.94 kHz / 6.45 uS / 2.70 pF | 4.61 S / 2.54 kHz / 5.22 uS / 2.29 pF |
| ladder R(0) / step of bit 0 / C(0) / its share at X | 142.6 ohm / 20.51 ohm / 4.16 pF / 3.44 pF | 155.5 ohm / 22.33 ohm / 3.96 pF / 3.27 pF | 135.1 ohm / 18.37 ohm / 4.46 pF / 3.70 pF |
| CA RFB / CFB / input capacitance | 197.6 kOhm / 20.05 pF / 1.57 pF | 215.8 kOhm / 22.04 pF / 1.52 pF | 179.8 kOhm / 18.05 pF / 1.52 pF |
| CA a0 / fu / vsat / servo corner | 305 / 19.5 MHz / 3.08 V / 3.46 kHz | 345 / 18.4 MHz / 2.87 V / 3.00 kHz | 233 / 18.0 MHz / 3.34 V / 4.00 kHz |
| detector floor / slope 0.05..0.2 V / droop | 0.536 V / 0.49 / 4.8 V/s | 0.408 V / 0.50 / 2.8 V/s | 0.683 V / 0.47 / 7.9 V/s |
| comparator offset | -0.141 mV | -0.141 mV | -0.172 mV |


The command bench `model` (`python3 -m kscc.model`, signoff/kumselfcapcal.toml) then calibrates the model
channel (benches/model/channel.sp) with the 12 % on A and on B, and runs the model and the transistor
channel (benches/model/fixed_tr.sp: every block a schematic but drv_out, extracted; from zero with the
supplies ramped, 42 periods, the last two read) at the fixed mid code s_a = 16, r_b = 8 (s_b = r_a = 0),
12 % on A, and again at the codes that the model's calibration with 12 % on A ended on. In the CI run
above (rows model_cut, model_cut_stretch, model_cal_time, model_agree and model_agree_cal in its
tables), each corner's figures as the bench printed them:

| corner | heavy | offset before | offset after | cut | touch ratio | calibration time | codes s_a s_b r_a r_b | fixed code: model / transistors | agree | calibrated codes: model / transistors | agree |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | A | 1.536 V | 47.6 mV | 30.2 dB | 0.898 | 0.849 ms | 9 0 0 10 | 1.3302 / 1.3108 V | 1.48 % | 47.6 / 47.4 mV | 0.53 % |
| tt | B | 1.536 V | 47.6 mV | 30.2 dB | 1.033 | 0.849 ms | 0 9 10 0 |  |  |  |  |
| ss_cold | A | 1.418 V | 46.5 mV | 29.7 dB | 0.871 | 0.769 ms | 9 0 0 9 | 1.2176 / 1.2009 V | 1.40 % | 46.5 / 41.2 mV | 12.87 % |
| ss_cold | B | 1.418 V | 46.5 mV | 29.7 dB | 1.063 | 0.769 ms | 0 9 9 0 |  |  |  |  |
| ff_hot | A | 1.656 V | 50.4 mV | 30.3 dB | 0.910 | 0.889 ms | 9 0 0 11 | 1.4499 / 1.4378 V | 0.85 % | 50.5 / 56.5 mV | 10.75 % |
| ff_hot | B | 1.656 V | 50.4 mV | 30.3 dB | 1.019 | 0.889 ms | 0 9 11 0 |  |  |  |  |

Against the transistors' calibration in the same run (Calibration on the whole channel, above): the model
picks the same codes at every corner and on both sides but ff_hot with 12 % on A, where its r_b is one
step higher (11 against 10). Its offset before calibration is 0.5 to 1.5 % above the transistors', and
its residual after calibration reads 46.5 to 50.4 mV against 41.2 to 59.4 mV, so its cut is 29.7 to
30.3 dB against 28.9 to 30.6 dB. At the calibrated codes the two agree within 0.53 % at tt but differ by
12.9 % at ss_cold and 10.8 % at ff_hot. The model keeps the
detector's floor and slope and the comparator's offset (design review R17); which of what it leaves out
(the drawn stage's PG/NG coupling, the detector's dependence on the drive phase, the CA's output CM
ripple) makes the rest of the difference was not isolated.

Long records on the model (`make model-records`: the parameters from `signoff sim
signoff/kumselfcapcal.toml model --corner tt -D model_parts=calib`, then `python3 -m kscc.records`):
doc/model_records.md (generated, with its command), the calibration over mismatch 0..12 % on either
electrode and Rp 1000..1800 ohm, the touch response over codes and the worst calibration time.
On the parameters at tt (records of commit 9921a09: 1119 model runs, 3.9 min with four at a time, none
failed; doc/model_records.md): the cut over the mismatched runs is 18.4..31.3 dB, and the worst
calibration time 1.329 ms (9 % on B, Rp 1800 ohm) against the 8 ms bound. With one electrode's series
resistance 3..12 % high (design review R38), alone the logic puts r on the other electrode and ends on
the lattice's best point; with 12 % of capacitance on the same electrode and Rp 9 or 12 % high the best
point needs more than the ladder's 15 steps (best on the lattice 119 and 222 mV, at r = 15), which the
records name.

![model: cut over mismatch and Rp](doc/model_records_cut.png)

### Calibration with mismatch (outside CI; commit 371637d, the logic of 48-clock slots and the coarse line)

`make calib-mismatch HEAVY=2` (`signoff sim signoff/kumselfcapcal.toml calib --corner tt --at heavy=2
--samples 3`): the nominal run and three fixed-seed mismatch samples (the kit's MOS, rppd and cmim
mismatch; signoff's fixed-seed samples 1, 2 and 3) at tt, on commit 371637d (2026-12-22, the logic and
circuits of this round, the calib deck with a 100 ns step limit), drv_out extracted, the rest schematic.

| run | offset before | offset after | cut | touch ratio | calibration time | codes s_a s_b r_a r_b |
|---|---|---|---|---|---|---|
| nominal | 1.514 V | 48.4 mV | 29.9 dB | 1.032 | 0.849 ms | 0 9 10 0 |
| sample 1 | 1.517 V | 49.5 mV | 29.7 dB | 1.066 | 0.849 ms | 0 9 10 0 |
| sample 2 | 1.420 V | 30.4 mV | 33.4 dB | 1.040 | 0.849 ms | 0 8 9 0 |
| sample 3 | 1.394 V | 34.6 mV | 32.1 dB | 1.020 | 0.849 ms | 0 8 9 0 |

Sample 3 read 100.0 mV and 23.5 dB in the run before the servo's hold (commit c7d3b36, below), sample 1
63.9 mV and 27.1 dB. Sample 2 stopped at 304 us ("timestep too small", 8 us after a code change of the comparator check;
doc/failures.md); its figures come from a copy of its folder run again with xtrtol 5 (the step limit
still 100 ns) and `python3 -m kscc.post calib` on it.

Earlier runs of the same command, kept with their failures (doc/failures.md):
- commit c7d3b36 (2026-12-21, 42-clock slots, the servo free): nominal 47.5 mV, 30.1 dB, 1.024, 1.09 ms, 0 9 10 0;
  sample 1 63.9 mV, 27.1 dB, 1.024, 1.16 ms, 0 8 9 0; sample 2 30.8 mV, 32.9 dB, 1.042, 1.40 ms, 0 8 10 0;
  sample 3 100.0 mV, 23.5 dB, 1.049, 1.12 ms, 0 9 9 0.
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
-20 C 3.135 V, and ff MOS with worst-case passives 85 C 3.465 V. All 25 rows met on commit 371637d, with
drv_out extracted and the rest schematic, no note of a transient fallback; the table is in
doc/crossings.md.

## Set-up and use

On a fresh machine with the tools below, from the repository's root:

```
make calib     # the main job: Python packages, gm/ID tables, the logic image, the drawn output stage
               # (GDS, extraction), the model's modules, then the model's parameters from block
               # simulations at tt and the model channel calibrating with the product logic, 12 % on
               # electrode A (70 s on a built tree, one core): prints the codes, the offset before and after
               # and the cut, and writes build/plots/calib_model_tt.png (CA output, codes, holds)
make check     # the tests: pytest on the measurement code, then signoff run on every configuration
make datasheet # doc/datasheet.md and doc/ds_*.png from the run folders that make check left (runs nothing)
```

`.ci/run` installs what the project uses and runs `make check`. The same calibration on transistors:
`make calib-tr` (drv_out extracted, the rest schematic; about an hour on one core), which prints the
simulated time and the codes at every code change while it runs, then the figures, and writes
build/plots/calib_tt.png. The logic alone: `make logic` (its self-checking bench and reset test, seconds)
and `make flow` (the stock OpenROAD flow, about 4 min on 2 cores; layout in build/flow/). The datasheet:
`make datasheet` after `make check`. Longer records, not in CI: `make model-records` (the model, doc/model_records.md),
`make calib-mismatch HEAVY=2` (above) and `make crossings` (doc/crossings.md).

Tools the project needs (not installed by it): ngspice 45 with XSPICE, d_cosim and OSDI, OpenVAF (the
model's Verilog-A), Icarus Verilog 13 (with libvvp, for d_cosim's ivlng, and the logic's bench), Yosys with read_slang
and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (the logic's flow), KLayout 0.30 (the layout script and the kit's DRC deck), Magic and
Netgen (extraction and LVS, through signoff), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with pip, and
`signoff`, the sign-off command that judges every row (`signoff help`). Its last line is the verdict:
only SIGNOFF PASS is signed off. Both configurations end SIGNOFF PASS (the CI runs of commits 0e953cb, 8523a4d, dbdf7ec, 4b429d8 and 333d05d);
signoff/pending, the list that CI prints, holds the drawing of the ladders and the comparator (not
built yet).

## Layout of the repository

| path | what |
|---|---|
| spice/ | one block a file (bias, drv_ota, drv_out, pir, ca with its DC servo, magdet, comp, ls_up, ls_dn); spice/channel.spice is the top that the benches include |
| layout/ | drv_out.py, the output stage's layout script (KLayout, kit PCells); render.py, its picture |
| model/ | the channel's Verilog-A model, one module a file (panel, drv, pir, ca, magdet, comp), compiled by OpenVAF (`make model`) |
| benches/ | plain ngspice decks, one a bench; benches/rtl/ the calib bench's sequencer (bench code); benches/model/ the model's decks: block decks of the parameter extraction (param_*.sp), the model channel (channel.sp, fixed.sp) and the transistor channel at the fixed code (fixed_tr.sp) |
| rtl/kscc_cal.sv | the calibration logic |
| flow/ | the logic's flow: run.sh, its ORFS config.mk, constraint.sdc, and the tracks and routing-layer settings |
| kscc/ | product Python: gm/ID tables from ngspice sweeps (`python3 -m kscc.gmid`), waveform measurements (whole-period I/Q phasors, touch as a phasor difference, THD, peaks), bench post scripts, plots, the extracted netlist's segment merge (`python3 -m kscc.pex`), the model's parameter extraction (`kscc.modelfit`), its command bench (`kscc.model`) and long records (`kscc.records`), a progress printer for long runs (`kscc.progress`), the datasheet's generator (`kscc.datasheet`) |
| tests/logic/ | the logic's self-checking Icarus bench (tb_kscc_cal.sv) against a behavioural channel (kscc_chan_bhv.sv), its reset test (tb_reset.sv), run.sh, the generator of its parameters (make_params.py) and the check against the Verilog-A model (va_check.py); cases in tests/cases/logic/ |
| tests/ | pytest on known sines, on missing or garbled records, on a hand-written extraction, on synthetic block records with known model parameters and on a hand-written run folder for the datasheet (tests/cases/); tests/faults/ the planted circuit, logic and layout faults (patches applied to a copy by signoff's faults check) |
| signoff/ | the configurations (kumselfcapcal.toml: the channel; drv_out.toml: the drawn output stage alone), the locked limits (copied, never edited here) and the pending list |
| crossings/ | the configuration of the crossings run (outside CI) |
| doc/ | the datasheet (datasheet.md and its plots ds_*.png, generated), design-review table (design_review.rst), design failures (failures.md), crossings, the model's long records (model_records.md, generated), plots |

Every device's size comment names its gm/ID point from the tables (`python3 -m kscc.gmid point ...`),
built at `make` time from ngspice DC sweeps at tt, ss_cold and ff_hot (not committed).

## Budgets of time (design review R8, R12)

Measured on this machine (8 cores). One calib run at tt on one core:

- first cut: 47 min 19 s (`signoff sim signoff/kumselfcapcal.toml calib --corner tt --at heavy=1`,
  nothing else running heavily);
- schematic output stage: 41 to 44 min of CPU for each of the six calib runs in the CI run of commit
  c7d3b36, with ten to fourteen runs sharing the 8 cores;
- drv_out extracted (the same `signoff sim` command, before the layout's style was frozen): 50 min 52 s,
  50 min of CPU, with eight ngspice runs on the 8 cores;
- in the CI run of commit 3cbe792 (both configurations side by side with no share of cores, 14 to 22
  runs on the 8 cores, other scratch simulations beside them): 61 to 71 min of CPU, 1 h 43 min to 1 h 54 min
  of wall time, against the bench's 120-minute limit;
- in the CI run of commit 0750853 (the channel's configuration on 6 cores, the drawn stage's on 3):
  about 57 to 69 min of CPU each (read from the running processes), 65 to 79 min from the run files being written to their records (three of them waited about 3 minutes for the model bench);
- 48-clock slots, the servo held, the coarse line (commit e4b5e79, the same `signoff sim` command with
  100 ns step limit, five other calib runs beside it): 1135 s of CPU, calibration 0.849 ms;
- in the CI runs of commits 4b429d8 and 333d05d (the same logic, a 50 ns step limit, eight simulations on
  the 8 cores): 22 to 23 min and 17 to 18 min from each calib run's deck written to its record.

The whole CI (`.ci/run` on a clean clone beside ../shared with an empty HOME): first cut 53 min 50 s;
commit c7d3b36 (schematic stage) 74 min 40 s with `make calib-mismatch` beside it; commit 3cbe792 (drv_out
extracted, both configurations side by side) 2 h 0 min with scratch runs beside it, SIGNOFF PASS for
drv_out and SIGNOFF FAIL for the channel (the stab_ca and stab_servo operating points at tt, VDRV 0.45 V:
doc/failures.md); commit 0750853 (the model bench added; `make check` gives the channel 6 cores and
the drawn stage 3): 1 h 31 min 30 s (`make check` 5487 s), SIGNOFF OPEN for the channel, SIGNOFF PASS for drv_out;
commit c906ee0, the same split, with no other heavy runs beside it: 50 min (`make check` 3042 s), the same
verdicts; commit 0e953cb (the logic's bench and flow, the datasheet's data files, the comparator check):
42 min 29 s (`make check` 2545 s, the channel's spec check 2460 s; each of the six calib runs 30 to 31 min
from its deck written to its record), with the model records (`nice -n 19`, one to four cores) beside it
for its first 40 minutes, SIGNOFF PASS for both configurations; commit 8523a4d (shared loaders in the
Python, docs), nothing else running: 42 min 57 s (`make check` 2575 s, the calib runs 29 to 31 min each),
SIGNOFF PASS for both, every figure as in the run of 0e953cb; commit dbdf7ec (the check's failure as one
condition, comments): 42 min 4 s (`make check` 2522 s), SIGNOFF PASS for both, every channel figure as
before but the flow's (setup 82.09 ns, hold 0.1238 ns); commit 85bf698 (48-clock slots, the servo held):
29 min 9 s with one nice-19 calibration beside it, SIGNOFF FAIL for the channel (stab_ca at ss_cold:
doc/failures.md); commit 4b429d8 (stab_ca's defined start), nothing else running: 32 min 14 s (`make
check` 1930 s; the last calib run started 5 min after the others, for want of a free core, and ended
4.5 min before the whole run did), SIGNOFF PASS for both; commit 333d05d (documents only), nothing else
running: 26 min 55 s (`make check` 1612 s, the same wait of 4 min for the last calib run), SIGNOFF PASS
for both, every figure as in the run of 4b429d8; commit 8de1bd1 (documents and a comment): 26 min 20 s
(`make check` 1578 s), SIGNOFF PASS for both, the same values.

What changed in between (doc/failures.md has the profile): the level shifters lost their pre-driver
inverters (84 MOS) and got them back (every calibration stop of this round came at a level shifter's slow
edge without them), the detector's resistor units became one device a resistor, the first r sweep starts
at the code expected from s (the calibration ends 0.25 ms sooner in simulated time), and the calib deck
runs the KLU solver (33 against 39 min side by side, it ran through both runs the default solver stopped, but stopped another at ss_cold until the pre-drivers came back); against that, the
CA's DC servo added devices and two 12 pF integrators, the first window moved to 133 us (after the servo
settles) and the after-calibration windows to 107 us after done. The runs of commits 333d05d and 8de1bd1
are within the plan (20 min a calib run, 30 min for CI) by 3 to 4 min; the run of 4b429d8, with the same
benches and figures, was 2 min 14 s over it, so the margin is no wider than the spread between runs. In
each run the sixth calib run started 4 to 5 min after the others, waiting for a free core.
