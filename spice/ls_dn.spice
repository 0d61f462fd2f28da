* ls_dn: level shifter from 3.3 V to the 1.2 V logic: two VDDL-powered inverters of sg13_hv devices
* (3.3 V gates are safe on the hv oxide; with IN at 3.3 V the input PMOS is off by 2 V).
* Ports
*   VDD       3.3 V supply (unused by the devices; kept for the common port list)
*   VDDL      1.2 V logic supply (1.08..1.32 V), powers both inverters
*   VSS       ground
*   IN        input, 3.3 V levels (comp OUT); load about 10 fF
*   OUT       output, VDDL levels, follows IN; OUTB its complement. Load: the logic's adc_bridge input and
*             wire, designed for up to 0.2 pF each.
* Rows: main_cut, main_touch, offset through the comparator decision it carries.
* Sized at ss_cold with vddl = 1.08 V: the input inverter's PMOS sees |VGS| = 1.08 V against Vth 0.72 V
* (about 3 uA/um at L 0.45 um), so it is 4x the NMOS. Into 0.2 pF (benches/ls_dn.sp, `signoff sim
* signoff/kumselfcapcal.toml ls_dn --corner C`, schematic): delay from the input's edge at most 7.8 ns,
* 10..90 % edges at most 9.1 ns (ss_cold; 5.5 and 4.5 ns at tt).
* Input threshold about 0.5 V (an NMOS at VGS 0.6..0.7 V against the weak VDDL PMOS): a 3.3 V input
* switches it with margin at every corner; no static current except leakage (IN sits at 0 or VDD).
.subckt ls_dn VDD VDDL VSS IN OUT OUTB
* input inverter: IN -> OUTB
XM1N OUTB IN   VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1P OUTB IN   VDDL VDDL sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* output inverter: OUTB -> OUT, same sizes
XM2N OUT  OUTB VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2P OUT  OUTB VDDL VDDL sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends ls_dn
