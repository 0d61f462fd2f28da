* drv_ota: ICMFB driver, first stage. Holds the common mode of XA and XB on VDRV by setting the common
* gates PG (PMOS) and NG (NMOS) of the segmented class-AB output stage drv_out.
* Ports
*   VDD, VSS  3.3 V supply (3.135..3.465 V)
*   VDRV      input: 150 kHz sine 0.45..2.85 V from the bench (gate load only)
*   XA, XB    inputs: common-mode sense of the driver outputs, gate load only (about 0.5 pF each): each
*             sense device of the input pairs is split in two halves, one gated by XA, one by XB
*             (the loop makes them follow VDRV: the input pairs ride 0.45..2.85 V)
*   PG, NG    outputs: gates of drv_out's PMOS and NMOS units (and its Miller capacitors);
*             PG near VDD - 0.6 V, NG near 0.6 V at rest
*   IB        input: 10 uA sunk by bias (IB_DRV); ends in the PMOS diode MPB (through RPC)
* Topology: complementary rail-to-rail input (NMOS and PMOS pairs) whose tail current is steered
* from the PMOS pair to the NMOS pair by the switch MSW above VREF (1.62 V at tt), so the sum of the
* pair currents, and in weak inversion the input gm, stays nearly constant over 0.45..2.85 V;
* folded-cascode summing stage; floating class-AB control (MABP, MABN) between PG and NG, biased by
* the translinear stacks MPD1/MPD2 and MND1/MND2 (5 uA in 24-unit replicas: 0.21 uA a unit by design;
* the output units' higher VDS lifts it to 0.28..0.40 uA, simulated: 22..27 uA an output at code 0,
* 29..38 uA at code 31, tt/ss_cold/ff_hot, VDRV 0.45..2.85 V DC).
* Miller capacitors sit in drv_out (PG, NG to XA, XB), local to the output stage, so that the
* CM-sense break of stab_drv leaves that inner loop closed.
* Rows: driver_stability (stab_drv.pm_deg), driver_thd and driver_thd_mismatch (thd.thd_dbc).
* Sized at tt from build/gmid/{nmos,pmos}_tt.npz (VDS 0.8 V tables).
* Supply current (simulated, DC): 94..111 uA below VREF, 140..146 uA above it (the tracking branch),
* tt/ss_cold/ff_hot; with drv_out's quiescent about 0.55 mW at 3.3 V against the 1 mW bias budget.
* Loop (stab_drv, real loads): |T| 32.7..34.7 dB at 150 kHz, PM 52.7..65.7 deg, crossing near 4 MHz.
.subckt drv_ota VDD VSS VDRV XA XB PG NG IB
*
* ---- bias: IB -> PMOS reference, cascode and class-AB references
* reference diode, 10 uA: pmos L=1 gm/ID=14 (0.168 uA/um) -> 60 um, VSG 0.71 V
XMPB VBP VBP VDD VDD sg13_hv_pmos w=60u l=1u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u
* 10 uA x 25 kOhm: IB node = VBPC = VBP - 0.25 V, the PMOS cascode gate (top nodes at VDD - 0.23 V)
XRPC VBP IB VSS rppd w=1e-6 l=95.88e-6 b=0
* 10 uA to the NMOS reference (mirror 1:1 of MPB)
XMPNB VBNC VBP VDD VDD sg13_hv_pmos w=60u l=1u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u
* 10 uA x 25 kOhm: VBNC = VNB + 0.25 V, the NMOS cascode gate (bottom nodes at about 0.25 V)
XRNC VBNC VNB VSS rppd w=1e-6 l=95.88e-6 b=0
* NMOS reference diode, 10 uA: nmos L=2 gm/ID=12 (0.405 uA/um) -> 24 um
XMNB VNB VNB VSS VSS sg13_hv_nmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
* 5 uA into the VREF stack (mirror 1:2 of MPB)
XMPVR VREF VBP VDD VDD sg13_hv_pmos w=30u l=1u ng=5 as=6.6p ad=6.6p ps=38.2u pd=38.2u
* VREF of the tail switch: two NMOS diodes, nmos L=2 gm/ID=12 at 5 uA: 1.62 V at tt (NMOS pair needs
* about 1.0 V, PMOS pair works to about 2.2 V at 3.135 V: the handover sits inside both)
XMNR2 VREF VREF VR1 VSS sg13_hv_nmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMNR1 VR1 VR1 VSS VSS sg13_hv_nmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
*
* ---- class-AB references (translinear loops VSG_out + VSG_ABP = VSG_PD1 + VSG_PD2, same for NMOS)
* 5 uA into the NMOS stack (mirror 1:2 of MPB)
XMPAD VGNAB VBP VDD VDD sg13_hv_pmos w=30u l=1u ng=5 as=6.6p ad=6.6p ps=38.2u pd=38.2u
* replica of MABN at its rest density (0.25 uA/um at L=1: the L=0.5 replica ran 2x off by DIBL)
XMND2 VGNAB VGNAB ND1 VSS sg13_hv_nmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
* replica of 24 output NMOS units (2 um, L=1 each): 0.21 uA a unit, nmos L=1 gm/ID=22
XMND1 ND1 ND1 VSS VSS sg13_hv_nmos w=48u l=1u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u
* 5 uA out of the PMOS stack (mirror 1:2 of MNB)
XMNAD VGPAB VNB VSS VSS sg13_hv_nmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* replica of MABP at its rest density (0.25 uA/um), body tied to source as MABP
XMPD2 VGPAB VGPAB PD1 PD1 sg13_hv_pmos w=20u l=0.5u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
* replica of 24 output PMOS units (2 um, L=0.5 each): 0.21 uA a unit, pmos L=0.5 gm/ID=19
XMPD1 PD1 PD1 VDD VDD sg13_hv_pmos w=48u l=0.5u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u
*
* ---- common-mode sense without a resistive load (design review R24): the sense device of each input
* pair is split in two halves gated by XA and XB that share source and drain, so the pair compares
* (XA + XB)/2 with VDRV. A resistive average (2 x 10 kOhm between XA and XB) would sit across the CA's
* differential virtual ground and take about 14 % of its feedback factor. The halves sum exactly for the
* common mode; the difference XA - XB (held within tens of mV by ca) enters only at second order
* (weak inversion: n UT ln cosh((XA - XB) / 2 n UT), about 1 mV at 17 mV).
*
* ---- complementary input, tail current steered
* PMOS tail 20 uA (mirror 2:1 of MPB); VSD >= 0.9 V at VDRV 0.45 V
XMPT CSP VBP VDD VDD sg13_hv_pmos w=120u l=1u ng=20 as=24.6p ad=22.8p ps=140.2u pd=127.6u
* PMOS pair, 10 uA each at balance: pmos L=0.5 gm/ID=21 (0.069 uA/um) in 144 um, to match the NMOS
* pair's gm (PMOS gm/ID tops out near 25); body on CSP. The sense side is two 72 um halves (XA, XB)
XM3A BL XA CSP CSP sg13_hv_pmos w=72u l=0.5u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u
XM3B BL XB CSP CSP sg13_hv_pmos w=72u l=0.5u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u
XM4 BR VDRV CSP CSP sg13_hv_pmos w=144u l=0.5u ng=16 as=30.06p ad=27.36p ps=168.7u pd=150.1u
* tail switch: takes the tail current once CSP > VREF + VSG, i.e. input CM above about VREF
XMSW TAILD VREF CSP CSP sg13_hv_pmos w=72u l=0.5u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u
* steered current -> NMOS tail: nmos L=2 gm/ID=12 at 20 uA (0.405 uA/um) -> 48 um; Vdsat about 0.17 V
XMNDT TAILD TAILD VSS VSS sg13_hv_nmos w=48u l=2u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
XMNT CSN TAILD VSS VSS sg13_hv_nmos w=48u l=2u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
* NMOS pair, 10 uA each at balance: nmos L=1 gm/ID=20 (0.176 uA/um) -> 56 um; sense side two 28 um halves
XM1A TL XA CSN VSS sg13_hv_nmos w=28u l=1u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XM1B TL XB CSN VSS sg13_hv_nmos w=28u l=1u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XM2 TR VDRV CSN VSS sg13_hv_nmos w=56u l=1u ng=4 as=14.84p ad=10.64p ps=86.12u pd=57.52u
* the steered current also returns to the top nodes (half each), so the summing branches keep
* 16 uA whichever pair conducts (the class-AB quiescent does not move with VDRV)
XMNX PXD TAILD VSS VSS sg13_hv_nmos w=48u l=2u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
XMPX PXD PXD VDD VDD sg13_hv_pmos w=120u l=1u ng=20 as=24.6p ad=22.8p ps=140.2u pd=127.6u
XMP5X TL PXD VDD VDD sg13_hv_pmos w=60u l=1u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u
XMP6X TR PXD VDD VDD sg13_hv_pmos w=60u l=1u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u
*
* ---- folded-cascode summing stage
* top sources 16 uA each (mirror 1.6:1 of MPB), pmos L=1 gm/ID=14, Vdsat about 0.14 V
XMP5 TL VBP VDD VDD sg13_hv_pmos w=96u l=1u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u
XMP6 TR VBP VDD VDD sg13_hv_pmos w=96u l=1u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u
* PMOS cascodes 16 uA: pmos L=0.5 gm/ID=16 (0.22 uA/um) -> 72 um
XM7 LT IB TL VDD sg13_hv_pmos w=72u l=0.5u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u
XM8 PG IB TR VDD sg13_hv_pmos w=72u l=0.5u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u
* left branch: floating current source, a copy of the class-AB control (keeps both branches alike)
XMFP LB VGPAB LT LT sg13_hv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMFN LT VGNAB LB VSS sg13_hv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
* right branch: class-AB control, 8 uA each at rest: pmos L=0.5 gm/ID=16 32 um, nmos L=1 32 um
* (L=1: at L=0.5 its DIBL over PG - NG = 2 V doubled the output quiescent)
XMABP NG VGPAB PG PG sg13_hv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMABN PG VGNAB NG VSS sg13_hv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
* NMOS cascodes 16 uA: nmos L=0.5 gm/ID=16 (1.0 uA/um) -> 16 um
XM11 LB VBNC BL VSS sg13_hv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XM12 NG VBNC BR VSS sg13_hv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* bottom mirror, 16..26 uA: nmos L=1 gm/ID=14 (0.59 uA/um) -> 40 um, gate on the left branch
XM9 BL LB VSS VSS sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XM10 BR LB VSS VSS sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
.ends drv_ota
