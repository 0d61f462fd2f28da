* fixed_tr: the whole channel on transistors at the fixed mid code, beside the model at the same codes
* The transistor side of the model bench's agreement figure (architecture, Model): the channel at
* s_a = 16, s_b = 0, r_a = 0, r_b = 8 with the 12 % on electrode A, for 10 drive periods. Figure, from
* `python3 -m kscc.post fixed` on fixed.dat (time, v(vdrv), v(vop) - v(von) at the simulator's points):
* amp_v, the 150 kHz amplitude (peak) of VOP - VON over the last two whole periods, by whole-period I/Q
* against VDRV.
* A deck body, no models and no cells: the calling script writes the run deck into a run folder as a
* title line, `.include` of the corner header ($SIGNOFF_HEADER), `.include` of the leaf cells
* ($SIGNOFF_NETLIST), then this body with {ROOT} replaced by the project root's absolute path (the run
* folder's place is the script's, so no relative path is assumed). Corner parameters: {vdd}, {vddl}.
* Drive, supplies, panel and loads as in benches/calib.sp: supplies through 0.5 ohm, IREF 10 uA with
* 10 MOhm across it, drive sine through 50 ohm from t = 0; per side Rp = 1380 ohm and Cp = 280 pF, the
* 33.6 pF (12 %) on electrode A through its 5 ohm bench switch, closed from the start, the 40 fF touch
* switch open. Codes and timing lines from DC sources at the logic levels (vddl, 0 V) through 500 ohm
* into the level shifters, where calib's bridges drive them; PK_RST, PK_SEL, CMP_CLK low; no d_cosim.
* Start: from zero (uic) with both supplies ramping up in 5 us, as calib starts. The operating point
* (no uic, no ramp) converged at tt only (after dynamic gmin stepping): at ss_cold gmin, true gmin and
* source stepping and then ngspice's transient fallback failed ("timestep too small", no run; nodesets
* on the detector's latch and holds and on XA, XB, VOP, VON, rshunt 1 TOhm, or the default solver did
* not clear it; with the ss models at 27 C and 3.3 V it failed too), and at ff_hot the transient
* fallback left the CA's DC servo 0.5 V off: the period amplitude still moved 0.04 % a period after 12
* periods. From the operating point at tt, 4 periods would do; the tt amplitude agreed with the start
* from zero to 0.01 % (1.3109 against 1.3108 V; scratch runs of this deck, 12 and 24 periods).
* Length: 24-period runs of this deck at tt, ss_cold, ff_hot (schematic; extracted drv_out): the
* amplitude over the two periods ending at period 9 is within -0.36, -0.44, -0.20 % of the 24-period
* run's last two (at period 8: -0.51, -0.62, -0.30 %), and within 0.30 % at period 10; from period 17 on
* the period amplitude moves under 0.02 % a period, so the servo has settled. 10 periods (66.7 us): the
* amplitude reads up to 0.3 % low, against the 15 % of the agreement row.
* Solver and step as in benches/calib.sp: KLU, 100 ns step limit; no XSPICE devices, so trtol keeps
* its analog default.
.include {ROOT}/spice/channel.spice
.option klu

* supplies and references
VDD vdd_s 0 pwl(0 0 5u {vdd})
RVDD vdd_s vdd 0.5
VDDL vddl_s 0 pwl(0 0 5u {vddl})
RVDDL vddl_s vddl 0.5
IREF vdd iref 10u
RIREF vdd iref 10Meg
VDRV vdrv_s 0 sin(1.65 1.2 150k 0 0 0)
RDRV vdrv_s vdrv 50

* the channel
X1 vdd vddl 0 iref vdrv pad_a pad_b vop von ha hb
+ lsa0 lsa1 lsa2 lsa3 lsa4 lsb0 lsb1 lsb2 lsb3 lsb4 lra0 lra1 lra2 lra3 lrb0 lrb1 lrb2 lrb3
+ lpkrst lpksel lcmpclk lhold lcmp channel

* panel: electrode A and B, the 12 % on A switched in, the touch switched off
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
VMA mis_a 0 {vddl}
VMB mis_b 0 0
VTA touch 0 0
.model benchsw sw vt=0.6 vh=0.05 ron=5 roff=1e12

* fixed codes: s_a = 16 (bit 4), s_b = 0, r_a = 0, r_b = 8 (bit 3); PK_RST, PK_SEL, CMP_CLK low
VHI hi 0 {vddl}
R0 0 lsa0 500
R1 0 lsa1 500
R2 0 lsa2 500
R3 0 lsa3 500
R4 hi lsa4 500
R5 0 lsb0 500
R6 0 lsb1 500
R7 0 lsb2 500
R8 0 lsb3 500
R9 0 lsb4 500
R10 0 lra0 500
R11 0 lra1 500
R12 0 lra2 500
R13 0 lra3 500
R14 0 lrb0 500
R15 0 lrb1 500
R16 0 lrb2 500
R17 hi lrb3 500
R18 0 lpkrst 500
R19 0 lpksel 500
R20 0 lcmpclk 500
R21 0 lhold 500

.control
set num_threads=1
save v(vdrv) v(vop) v(von)
tran 100n 66.667u 0 100n uic
let vd = v(vop) - v(von)
wrdata fixed.dat v(vdrv) vd
.endc
.end
