* ls_up: level shifter from the 1.2 V logic to 3.3 V: cross-coupled PMOS latch pulled by an NMOS pair,
* buffered outputs, power-up state OUT = 0 set by capacitive asymmetry (no static current).
* Ports
*   VDD       3.3 V supply (3.135..3.465 V)
*   VDDL      1.2 V logic supply (1.08..1.32 V); powers only the input inverter
*   VSS       ground
*   IN        input, 1.2 V logic from the calibration logic (XSPICE dac_bridge through its series resistor);
*             load about 15 fF
*   OUT       output, 3.3 V levels, follows IN; OUTB its complement
*             Designed for up to 3 pF on each of OUT and OUTB (a pir bit-0 gate net is about 2.6 pF):
*             final inverter about 0.5 kOhm down / 0.9 kOhm up at tt, so 10..90 % edges of a few ns.
*             Into 2.6 pF (benches/ls_up.sp, `signoff sim signoff/kumselfcapcal.toml ls_up --corner C`,
*             schematic): edges 3.9..4.9 ns; delay 3.2..5.3 ns where the input's pull-down drives the
*             output's edge, 19.8..23.3 ns where the weak pull-up does (ss_cold worst; 1 um / 1 um
*             pull-ups gave 7.7 ns there, with the pull-down only 1.4:1 stronger)
* Rows: every transistor row through the codes, PK_RST, PK_SEL and CMP_CLK it carries (21 in the channel).
* Sized at ss_cold with vddl = 1.08 V (weakest pull-down against strongest relative pull-up) and checked
* at ff_hot with vddl = 1.32 V at 1.2 MHz. Static current: leakage only (no path from VDD to VSS in
* either state).
* Power-up: with VDDL absent both pull-downs are off and the latch alone decides. Q carries 38 fF of
* cmim to VSS and QB 38 fF to VDD, so as VDD ramps QB rides up with it, MP2 (gate QB) stays off, Q stays
* low and MP1 latches QB high: OUT = 0, OUTB = VDD until IN first rises (benches/ls_up.sp, both supplies
* ramped from zero in 5 us: powerup_ok = 1 at tt, ss_cold, ff_hot).
.subckt ls_up VDD VDDL VSS IN OUT OUTB

* ---- input inverter on VDDL: INB for the second pull-down. PMOS 4 um: at vddl 1.08 V, ss_cold
* (|VGS| 1.08 V, Vth 0.72 V) about 40 uA, charges MN2's 10 fF gate in well under 1 ns
XMIN INB IN VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIP INB IN VDDL VDDL sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- pull-down pair: 4 um / 0.45 um at VGS = vddl, VDS = VDD/2: 112 uA at ss_cold with vddl = 1.08 V,
* 137 uA with slow NMOS and fast PMOS at -20 C, 3.465 V, vddl 1.08 V, 219 uA at tt (scratch op runs of
* the kit's mos_ss, mos_sf, mos_tt); against a pull-up of 10..14 uA (below) at least 10:1, so the latch
* flips at every corner and at that crossing
XMN1 QB IN  VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2 Q  INB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- cross-coupled pull-ups: weak on purpose, W 1 um / L 8 um: at |VGS| = VDD, VDS = VDD/2 they carry
* 10.0 uA at ss_cold, 10.6 uA at tt, 10.8 uA at ff_hot and 13.9 uA with fast PMOS at -20 C, 3.465 V
* (same runs; 1 um / 1 um carried 78..114 uA, as much as the pull-down), so the pull-downs win by 10:1;
* they charge Q or QB (about 80 fF with the cap, the buffer and the other pull-up's gate) to VDD/2 in
* about 13 ns at ss_cold
XMP1 QB Q  VDD VDD sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 Q  QB VDD VDD sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- power-up asymmetry: 5 um x 5 um cmim, 38 fF each
XCQ  Q  VSS cap_cmim w=5e-6 l=5e-6
XCQB VDD QB cap_cmim w=5e-6 l=5e-6

* ---- output buffers, two inverters each: pre-driver N 1 um / P 3 um (about 20 fF load on the latch),
* driver N 4 um / P 12 um (2 fingers), PMOS 3x for the hv PMOS's lower current per width. The pre-driver
* sharpens the latch node's slow edge (the 8 um pull-up takes 20..30 ns) before the driver: without it
* (one inverter straight from each latch node, 84 MOS fewer in the channel) every calibration deck that
* stopped with "timestep too small" stopped 10..25 ns after a logic edge, while a level shifter's output
* crossed slowly into magdet's gates and comp's clock (doc/failures.md)
XB1N OB1 Q   VSS VSS sg13_hv_nmos w=1u  l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB1P OB1 Q   VDD VDD sg13_hv_pmos w=3u  l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XB2N OUT OB1 VSS VSS sg13_hv_nmos w=4u  l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XB2P OUT OB1 VDD VDD sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XB3N OB2 QB  VSS VSS sg13_hv_nmos w=1u  l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB3P OB2 QB  VDD VDD sg13_hv_pmos w=3u  l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XB4N OUTB OB2 VSS VSS sg13_hv_nmos w=4u  l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XB4P OUTB OB2 VDD VDD sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
.ends ls_up
