* magdet: differential magnitude detector. Two difference amplifiers turn VOP - VON into two
* single-ended signals about a fixed reference (VO1 = VDD/3 + 0.8 (VOP - VON), VO2 = VDD/3 - 0.8 (VOP - VON)),
* so the outputs' common-mode ripple is rejected by resistor matching; two NMOS followers take the larger
* of the two (full-wave) and charge the selected hold capacitor to its peak. PK_SEL picks the written
* capacitor through an NMOS switch from the shared follower node P; PK_RST grounds P (so only the written
* capacitor) for one clock. The other capacitor holds: nothing is copied, the roles swap.
* Detection window: a latch set by PK_RST and cleared by CMP_CLK closes the selected switch only from the
* reset to the strobe; from the strobe to the next reset both switches are open, so the role swap at the
* slot end happens with both open, and the best and the trial get the same window (clocks 23..40). With
* the written switch held to the slot end instead, the written level crept up 2.9 mV after the strobe
* and the held best read 2.7 mV above an equal trial at pk 0.1 V, tt (3.5 and 3.2 mV at ff_hot); now
* +0.49..+1.02 mV and +0.75..+0.97 mV at tt, ss_cold, ff_hot (benches/magdet.sp, creep_mv and eq_dh_mv;
* what is left is the charge that comp's strobe leaves on both holds alike, below).
* Ports
*   VDD, VSS  3.3 V supply (3.135..3.465 V)
*   VOP, VON  inputs, charge amplifier outputs, about 1.65 V each, differential 150 kHz up to 2.2 V peak;
*             load: 1 MOhm from each into one amplifier's inverting input and 1.8 MOhm into the other's
*             non-inverting input: about 0.5 MOhm a side for the differential signal (2.2 uA at 1.1 V;
*             the first cut's 0.25 MOhm took 4.4 uA), and about 0.2 pF of rppd ends each
*   PK_RST    input, 3.3 V logic from ls_up: high for one clock (0.83 us) resets the written capacitor
*             and opens its detection window
*   PK_SEL    input, 3.3 V logic from ls_up: 0 = HA written, HB holds; 1 = HB written, HA holds; changes
*             only at a slot end (both switches open then)
*   CMP_CLK   input, 3.3 V logic from ls_up (comp's strobe, the same net): its rising edge ends the window
*   HA, HB    outputs, the hold capacitors (3 pF cmim each), to comp's input gates only
*   IB        bias input: 10 uA sunk by bias (IB_MD); ends in the PMOS diode XMB (VBP for all mirrors)
* Held level (HA at slot 0's strobe, `signoff sim signoff/kumselfcapcal.toml magdet --corner CORNER
* --at pk=...`, schematic), against the differential peak:
*            0      0.05   0.1    0.2    0.5    1.0    1.5    2.2 V
*   tt       0.536  0.545  0.566  0.618  0.796  1.108  1.427  1.882 V
*   ss_cold  0.408  0.417  0.439  0.493  0.670  0.979  1.295  1.745 V
*   ff_hot   0.683  0.690  0.709  0.760  0.937  1.250  1.572  2.031 V
* monotonic over 0..2.2 V (VO stays below VDD - 0.33 V at ss_cold: VDD/3 + 0.8 x 2.2 = 2.81 V); slope
* 0.47..0.52 near 0.1 V (gain, over +-10.5 mV; the follower ends in subthreshold: gain 1/n, and small peaks
* are averaged), 0.67..0.69 near 0.5 V. At 150 kHz VO / (VOP - VON) is 0.786 at -12.5 deg (the networks'
* 0.2 us, below): held levels at 1..2.2 V read 11..26 mV (1.0..1.4 %) lower than with the first cut's
* 0.5 MOhm networks (its header table at tt, read in the earlier timing of this bench).
* Repeatability between the two capacitors at drive phases 90 degrees apart (rep_mv): -0.66 mV at 0.1 V,
* -1.6 mV at 0.5 V, -4.3 mV at 2.2 V (tt): the window holds exactly two drive periods, and the time from
* the last peak to the strobe moves with the phase; eq_dh_mv follows it (+0.58, +1.5, +4.5 mV, read with a
* reset device on comp's tail node, since removed; +0.75 mV at 0.1 V without it).
* Rows: main_cut, main_touch, offset (through the calibration decisions); own bench benches/magdet.sp
* (hold_creep, hold_equal, hold_droop, hold_cm, hold_compare, hold_compare_mismatch).
* Sized at tt from build/gmid (pmos_tt, nmos_tt): mirrors gm/ID 8, input pairs gm/ID 15; static current
* 40.0 uA from VDD at tt, inputs at VDD/2, switches idle (scratch transient run): diode 10, two
* amplifiers 2 x 14, networks 2 x 0.9; the follower limiter draws its 20 uA only while a capacitor charges
* or resets; the window latch and gates none.
.subckt magdet VDD VSS VOP VON PK_RST PK_SEL CMP_CLK HA HB IB

* ---- bias: PMOS diode, 10 uA at gm/ID 8, L 1 um (0.72 uA/um): 14 um in 5 fingers of 2.8 um;
* every PMOS current source below is a finger count of the same 2.8 um x 1 um finger
XMB  IB IB VDD VDD sg13_hv_pmos w=14u l=1u ng=5 as=3.08p ad=3.08p ps=19u pd=19u


* ---- difference amplifier 1: VO1 = VDD/3 + 0.8 (VOP - VON). Each resistor is one rppd device, w 0.5 um,
* sized as n units of 100 kOhm (0.5 um x 196.6 um, 99.98 kOhm at tt) in series: the chain's n - 1 inner
* pairs of heads (35e-6/w ohm per end) become body length, l = n 196.6 um + (n - 1) 2 (35e-6/w) w / 260 =
* n 196.6 um + (n - 1) 0.269 um (an op run at tt: 10 units in series 999.76 kOhm, one device 999.73 kOhm).
* R1 = 10 units (1 MOhm) from VOP to the + input (VP1)
XR1P1 VOP VP1 VSS rppd w=0.5e-6 l=1968.42e-6 b=0
* R2a = 12 units VP1 to VSS, R2b = 24 units VDD to VP1: Thevenin VDD/3 behind 8 units (= R2)
XR2A1 VP1 VSS VSS rppd w=0.5e-6 l=2362.16e-6 b=0
XR2B1 VDD VP1 VSS rppd w=0.5e-6 l=4724.59e-6 b=0
* R1 = 10 units from VON to the - input (VM1); R2 = 8 units feedback VO1 to VM1
XR1M1 VON VM1 VSS rppd w=0.5e-6 l=1968.42e-6 b=0
XR2M1 VO1 VM1 VSS rppd w=0.5e-6 l=1574.68e-6 b=0
* CF across R2: R2 CF = R1 C(VM1) (the rppd ends, about 94 fF a MOhm at each end, and the pair's gate, in
* all about 0.2 pF) keeps the feedback factor flat: without it a 1.8 MHz pole in the loop leaves 32 deg
* of phase margin; with 0.25 pF 87..91 deg at 4.2..5.3 MHz (scratch loop-gain run, voltage injection at
* VO1, tt, ss_cold, ff_hot). The inverting path then rolls off with R2 CF = 0.2 us, the same time constant
* as the + divider's (R1 || 0.8 MOhm with the rppd ends on VP1, about 0.46 pF): output CM to VO1 -49 dB at
* 150 kHz (-38 dB with CF 20 % off), VO1 / (VOP - VON) = 0.786 at -12.5 deg at 150 kHz (same runs, tt)
XCF1 VO1 VM1 cap_cmim w=12.9e-6 l=12.9e-6

* ---- difference amplifier 2: VO2 = VDD/3 + 0.8 (VON - VOP), the same devices with VOP and VON swapped
XR1P2 VON VP2 VSS rppd w=0.5e-6 l=1968.42e-6 b=0
XR2A2 VP2 VSS VSS rppd w=0.5e-6 l=2362.16e-6 b=0
XR2B2 VDD VP2 VSS rppd w=0.5e-6 l=4724.59e-6 b=0
XR1M2 VOP VM2 VSS rppd w=0.5e-6 l=1968.42e-6 b=0
XR2M2 VO2 VM2 VSS rppd w=0.5e-6 l=1574.68e-6 b=0
XCF2 VO2 VM2 cap_cmim w=12.9e-6 l=12.9e-6

* ---- two-stage Miller OTAs, one per difference amplifier (k = 1, 2)
* tail 4 uA (2 fingers); PMOS input pair in its own well on the tail node (no body effect: the + input
* sits at 0.8..1.8 V, the tail stays >= 0.4 V below VDD at ss_cold), 2 uA each at gm/ID 15, L 1 um
* (0.134 uA/um): 15 um, gm 30 uS; Cc 0.5 pF gives GBW about 9 MHz for a noise gain of 1.8: loop
* crossover 4.2..5.3 MHz at 87..91 deg of phase margin with CF (scratch loop-gain runs above). NMOS
* mirror 2 uA at gm/ID 8, L 2 um: 2 um. Second stage NMOS 5x the mirror (10 uA, no systematic offset),
* PMOS source 10 uA (5 fingers): it sources the feedback network's 1.3 uA at the top of the swing; gm2
* about 80 uS, Rz = 15 kOhm near 1/gm2.
XMT1 TL1 IB  VDD VDD sg13_hv_pmos w=5.6u l=1u ng=2 as=1.904p ad=1.064p ps=12.56u pd=6.36u
XM11 N11 VP1 TL1 TL1 sg13_hv_pmos w=15u l=1u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XM21 N21 VM1 TL1 TL1 sg13_hv_pmos w=15u l=1u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XM31 N21 N21 VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM41 N11 N21 VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM51 VO1 N11 VSS VSS sg13_hv_nmos w=10u l=2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
XM61 VO1 IB  VDD VDD sg13_hv_pmos w=14u l=1u ng=5 as=3.08p ad=3.08p ps=19u pd=19u
XRZ1 N11 NZ1 VSS rppd w=0.5e-6 l=29e-6 b=0
XCC1 NZ1 VO1 cap_cmim w=18.3e-6 l=18.3e-6

XMT2 TL2 IB  VDD VDD sg13_hv_pmos w=5.6u l=1u ng=2 as=1.904p ad=1.064p ps=12.56u pd=6.36u
XM12 N12 VP2 TL2 TL2 sg13_hv_pmos w=15u l=1u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XM22 N22 VM2 TL2 TL2 sg13_hv_pmos w=15u l=1u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XM32 N22 N22 VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM42 N12 N22 VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM52 VO2 N12 VSS VSS sg13_hv_nmos w=10u l=2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
XM62 VO2 IB  VDD VDD sg13_hv_pmos w=14u l=1u ng=5 as=3.08p ad=3.08p ps=19u pd=19u
XRZ2 N12 NZ2 VSS rppd w=0.5e-6 l=29e-6 b=0
XCC2 NZ2 VO2 cap_cmim w=18.3e-6 l=18.3e-6

* ---- full-wave peak follower: the larger of VO1, VO2 drives P through its NMOS follower (W 4 um, L 1 um);
* the drains share a 20 uA PMOS limiter (10 fingers), so a 3 pF hold charges at up to 6.7 V/us against a
* largest signal slope of 1.7 V/us, and the reset switch wins against it
XMF1 DF VO1 P   VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF2 DF VO2 P   VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XML  DF IB  VDD VDD sg13_hv_pmos w=28u l=1u ng=10 as=6.16p ad=6.16p ps=38u pd=38u
* reset: P to VSS while PK_RST is high; 2 um / 0.45 um sinks the 20 uA with P below 50 mV
XMR  P  PK_RST VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- detection window: SR latch of two NOR gates, set by PK_RST (clock 23), cleared by CMP_CLK (clock 40).
* EN = NOR(CMP_CLK, ENB), ENB = NOR(PK_RST, EN). NOR: two series PMOS 3 um, two parallel NMOS 1 um.
XWP1 w1  CMP_CLK VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XWP2 EN  ENB     w1  VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XWN1 EN  CMP_CLK VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWN2 EN  ENB     VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XVP1 v1  PK_RST  VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XVP2 ENB EN      v1  VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XVN1 ENB PK_RST  VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XVN2 ENB EN      VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* power-up: window closed (EN = 0, both switches open until the first PK_RST): 5 um x 5 um cmim (38 fF)
* from ENB to VDD and from EN to VSS, so as VDD ramps ENB rides up with it and EN stays low
XCWE  EN  VSS cap_cmim w=5e-6 l=5e-6
XCWEB VDD ENB cap_cmim w=5e-6 l=5e-6

* ---- hold selection: NMOS switches P -> HA (gate GA) and P -> HB (gate GB), closed only inside the window:
* GA = NOR(PK_SEL, GB, ENB, CMP_CLK), GB = NOR(SELB, GA, ENB, CMP_CLK). CMP_CLK opens the switch through
* one gate (its NMOS), before the latch has flipped and before comp's tail turns on behind its own clock
* inverter; the latch keeps it open after CMP_CLK falls. PK_SEL changes only at the slot end, with both
* open. Break-before-make stays: each gate also takes the other's output, so a switch closes only after
* the other has opened (an overlap shorts the held capacitor to the written one through P: 10 mV lost in
* a first run). NOR4: four series PMOS 4 um, four parallel NMOS 1 um; SELB from a 1 um / 3 um inverter.
* Switch: minimum size, W 1 um / L 0.45 um: its channel charge (about 10 fF V) sets the step a capacitor
* takes when its switch opens (5.5 mV at 2 um / 1 um in a first run). A dummy on the hold side, gate on
* the complement, takes that charge back: with comp's clock held low (the switch opening alone) the step
* is -0.51..-0.55 mV with a 0.5 um dummy, -0.04..-0.08 mV with 0.75 um, +0.39..+0.43 mV with 1 um
* (scratch runs of benches/magdet.sp at tt): 0.75 um. Off leakage at ff_hot, VGS = 0, 1.5 V across:
* about 11 pA, and 1.5 V only while the other capacitor resets (0.83 us a slot); on, they pass held levels
* up to about 1.9 V.
XSA  P  GA  HA VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDA  HA GAB HA VSS sg13_hv_nmos w=0.75u l=0.45u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XSB  P  GB  HB VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDB  HB GBB HB VSS sg13_hv_nmos w=0.75u l=0.45u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* dummy gate drive: GAB = not GA, GBB = not GB (1 um / 3 um inverters)
XDAN GAB GA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDAP GAB GA VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XDBN GBB GB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDBP GBB GB VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XIN  SELB PK_SEL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP  SELB PK_SEL VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XGAP1 ga1 PK_SEL  VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGAP2 ga2 CMP_CLK ga1 VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGAP3 ga3 ENB     ga2 VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGAP4 GA  GB      ga3 VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGAN1 GA  PK_SEL  VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGAN2 GA  CMP_CLK VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGAN3 GA  ENB     VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGAN4 GA  GB      VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGBP1 gb1 SELB    VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGBP2 gb2 CMP_CLK gb1 VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGBP3 gb3 ENB     gb2 VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGBP4 GB  GA      gb3 VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGBN1 GB  SELB    VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGBN2 GB  CMP_CLK VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGBN3 GB  ENB     VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGBN4 GB  GA      VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- hold capacitors, matched: 45 um x 45 um cmim, 3.0 pF each (comp's 72 um^2 input gates lift both
* alike during a strobe and give most of the charge back when comp resets; with comp's tail node
* floating in reset, 0.5..1.1 mV stays on each hold a strobe: droop_mv +0.57..+1.30 mV over two slots at
* the three corners; the switch's step at the strobe, step_mv, -0.08 mV against the held capacitor)
XCHA HA VSS cap_cmim w=45e-6 l=45e-6
XCHB HB VSS cap_cmim w=45e-6 l=45e-6

* ---- wire loads (estimates): VOP, VON run from the charge amplifier, about 200 um
XCWP VOP VSS cparasitic c=30f
XCWN VON VSS cparasitic c=30f
.ends magdet
