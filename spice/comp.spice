* comp: StrongARM comparator with a PMOS input pair (the hold levels sit low, 0.4..2.1 V) and an SR latch
* of NOR gates. OUT = VDD when HA > HB after the CLK rising edge, held until the next strobe.
* Ports
*   VDD, VSS  3.3 V supply (3.135..3.465 V)
*   HA, HB    inputs, magdet hold capacitors (3 pF each); held levels span 0.41..1.75 V (ss_cold),
*             0.68..2.03 V (ff_hot); benches/magdet.sp decides its 2.9..6.8 mV held differences both ways at
*             peaks 0.05..2.2 V, every corner (--at pk=...) (PMOS pair, well at VDD; 14..16 ns CLK to OUT
*             at 5 mV at the corners, 16..18 ns over the mismatch samples, 24 ns at 2.2 V)
*   CLK       input, 3.3 V clock from ls_up (CMP_CLK): high for one clock (0.83 us) per 35 us slot;
*             low = reset (XA, XB, OM, OP to VSS; the tail node T floats), rising edge = decision
*   OUT       output, 3.3 V levels, to ls_dn (about 10 fF); changes only after a CLK rising edge
* Rows: main_cut, main_touch, offset through the calibration decisions; own bench benches/magdet.sp.
* Offset: input pair 48 um x 1.5 um (72 um^2): sigma(dVT) = 4.5 mV/sqrt(72) = 0.53 mV a device, 0.75 mV
* the pair. The latch's own mismatch (NMOS 4 um x 2 um: 2.5 mV a device) is divided by the gain the pair
* builds while XA, XB charge to |VTP|; a weak tail (1 um / 2 um, tens of uA) keeps the pair near gm/ID 15
* for that gain (with an 8 um / 0.45 um tail, 20 fixed-seed samples gave sigma 2.9 mV). Trip point of
* HB - HA ramped 0.1 mV a strobe, HA, HB on 3 pF behind 100 kOhm, mos_tt_mismatch seeds 1..20 (scratch
* runs): sigma 1.04 mV at CM 0.6 V: 3 sigma 3.1 mV (<= 5 mV). benches/magdet.sp decides a 5 mV held
* difference both ways in each of its 10 fixed-seed samples (row hold_compare_mismatch).
* Dynamic only: no static current (the tail is off while CLK is low).
.subckt comp VDD VSS HA HB CLK OUT

* ---- clock inverter: CLKB drives the tail (PMOS, on when CLK is high) and the reset NMOS (on when low)
XCIN CLKB CLK VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCIP CLKB CLK VDD VDD sg13_hv_pmos w=6u l=0.45u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* ---- tail: 1 um / 2 um PMOS, weak on purpose (offset, above); decision in tens of ns against 0.83 us
XMT  T   CLKB VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ---- input pair: 48 um x 1.5 um (8 fingers), set by offset (above). HB's device drives the side that
* rises first when HB < HA (HA > HB -> XA falls behind, OP rises first -> S)
XMIA XA  HA  T   VDD sg13_hv_pmos w=48u l=1.5u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
XMIB XB  HB  T   VDD sg13_hv_pmos w=48u l=1.5u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
* ---- cross-coupled latch: PMOS 8 um / 1.5 um from the integrating nodes, NMOS 4 um / 2 um to VSS
* (area for matching: 12 and 8 um^2)
XMLA OM  OP  XA  VDD sg13_hv_pmos w=8u l=1.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMLB OP  OM  XB  VDD sg13_hv_pmos w=8u l=1.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMNA OM  OP  VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB OP  OM  VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* ---- reset to VSS while CLK is low: 1 um / 0.45 um NMOS on XA, XB, OM, OP. The tail node T is left to
* float: a sixth reset device on T returned the pair's gate charge to the holds whole after each strobe
* (under 0.1 mV left on a hold against 0.5..1.1 mV with T floating, scratch runs of benches/magdet.sp),
* but a whole-channel calibration run with it stopped at the comparator's reset edge with "timestep too
* small" (calib at tt, heavy = 2, 1.03 ms). Without it the same stop came at the same edge later (1.158 ms,
* and in a mismatch sample), so the device was not the cause (ls_up's slow output edge was, doc/failures.md).
* T floats as in the first cut; the hold rows are met with it floating (benches/magdet.sp at the three corners and over 10 samples)
XRXA XA  CLKB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRXB XB  CLKB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XROM OM  CLKB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XROP OP  CLKB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- SR latch of two NOR gates: S = OP (HA > HB), R = OM; both low in reset, so the latch holds.
* Q = NOR(R, QB), QB = NOR(S, Q). NOR: two series PMOS 4 um, two parallel NMOS 1 um (L 0.45 um).
XQP1 q1  OM  VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XQP2 Q   QB  q1  VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XQN1 Q   OM  VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQN2 Q   QB  VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBP1 b1  OP  VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBP2 QB  Q   b1  VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBN1 QB  OP  VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBN2 QB  Q   VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* defined start (power-up, before the first strobe): 5 um x 5 um cmim (38 fF) from QB to VDD and from Q
* to VSS, so as VDD ramps QB follows it and Q stays low: OUT (= not QB) starts at 0
XCQB VDD QB cap_cmim w=5e-6 l=5e-6
XCQ  Q   VSS cap_cmim w=5e-6 l=5e-6
* ---- output inverter from QB (OUT = not QB = Q's value), 1 um / 3 um
XON  OUT QB  VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOP  OUT QB  VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends comp
