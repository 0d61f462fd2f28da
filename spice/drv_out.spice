* drv_out: segmented class-AB output stage of the ICMFB driver, two outputs XA and XB.
* Per output 80 always-on units plus binary groups of 1, 2, 4, 8, 16 units (1.25 % LSB, 38.75 % range),
* switched at their gates: an on group's gates go to PG/NG, an off group's to VDD/VSS; nothing is in
* series with the outputs. A group of n units is one device of n fingers (unit PMOS 2 um / 0.5 um,
* NMOS 2 um / 1 um). The outputs' currents split in the ratio of their unit counts (80 + s_a) : (80 + s_b).
* Ports
*   VDD, VSS        3.3 V supply
*   PG, NG          inputs: common gates from drv_ota (class-AB control)
*   XA, XB          outputs: to pir_a/pir_b, ca inputs and drv_ota's CM sense; 0.45..2.85 V
*   SA4..SA0, SAB4..SAB0, SB4..SB0, SBB4..SBB0   inputs, 3.3 V levels from ls_up: SAk = VDD puts
*                   group k of output A on (2^k units), SABk its complement; same for B
* Unit sizes: rest about 0.33 uA a unit (drv_ota's translinear replicas), pmos L=0.5 gm/ID=17, nmos
*   L=1 gm/ID=20 (L=1: at L=0.5 the NMOS DIBL between the replica's 0.65 V and the output's 1.65 V
*   drain doubled the quiescent). Simulated rest: 22..27 uA an output at code 0, 29..38 uA at code 31
*   (limit 50). Full code: 443 uA peak an output = 4 uA a unit; at the 2.85 V crest the PMOS still
*   sources about 1.6 uA a unit at VSD 0.29 V (ss_cold): 2 um keeps it near gm/ID=11 (0.78 uA/um,
*   Vdsat about 0.18 V); the NMOS at the 0.45 V trough, 1.6 uA at VDS 0.45 V: 2 um / 1 um, gm/ID=13.
*   Simulated: 442 uA peak into the full load (tt), 491 uA into 466 pF / 830 ohm at ss_cold with
*   XA's THD at -55 dBc.
* Miller capacitors: 4 x 1 pF cmim, PG and NG to each output (local loop around the output stage).
*   With the first-stage gm of about 0.2 mS they set the loop gain gm1 / (2 pi f Cc) near 34 dB at
*   150 kHz (simulated 32.7..34.7 dB). They carry 2 pF x dV/dt (about 2.3 uA peak) into each output
*   alike, not in the unit ratio: a 0.4 uA share of the split, inside the model's extracted ratios.
* Gate switches: transmission gate to PG (NG), pull-up to VDD (pull-down to VSS); hv, W 1 um, L 0.45 um:
*   a few kOhm against at most 0.2 pF of gate: a pole near 100 MHz, far above the loop's crossing.
* Rows: driver_thd, driver_thd_mismatch, driver_stability; model's driver unit ratios and admittances;
*   strength_step and strength_monotonic (signoff/drv_out.toml, on the extracted layout).
* Drawn by layout/drv_out.py (common centroid, multi-finger segments: the base 80 as 8 x 10 fingers,
*   groups 16, 8, 4 as 4 segments each, groups 2 and 1 whole). The benches simulate that layout's
*   extracted netlist (build/pex/drv_out.spice); this file is what LVS compares it with.
.subckt drv_out VDD VSS PG NG XA XB SA0 SA1 SA2 SA3 SA4 SAB0 SAB1 SAB2 SAB3 SAB4 SB0 SB1 SB2 SB3 SB4
+ SBB0 SBB1 SBB2 SBB3 SBB4
*
* ==== output A
* 80 always-on units
XMPA80 XA PG VDD VDD sg13_hv_pmos w=160u l=0.5u ng=80 as=31p ad=30.4p ps=195u pd=190.4u
XMNA80 XA NG VSS VSS sg13_hv_nmos w=160u l=1u ng=80 as=31p ad=30.4p ps=195u pd=190.4u
* group 0: 1 unit, gates GPA0 / GNA0
XMPA0 XA GPA0 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNA0 XA GNA0 VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSPNA0 GPA0 SA0 PG VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPPA0 GPA0 SAB0 PG VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPUA0 GPA0 SA0 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNNA0 GNA0 SA0 NG VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNPA0 GNA0 SAB0 NG VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNDA0 GNA0 SAB0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* group 1: 2 units, gates GPA1 / GNA1
XMPA1 XA GPA1 VDD VDD sg13_hv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMNA1 XA GNA1 VSS VSS sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XSPNA1 GPA1 SA1 PG VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPPA1 GPA1 SAB1 PG VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPUA1 GPA1 SA1 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNNA1 GNA1 SA1 NG VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNPA1 GNA1 SAB1 NG VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNDA1 GNA1 SAB1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* group 2: 4 units, gates GPA2 / GNA2
XMPA2 XA GPA2 VDD VDD sg13_hv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMNA2 XA GNA2 VSS VSS sg13_hv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XSPNA2 GPA2 SA2 PG VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPPA2 GPA2 SAB2 PG VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPUA2 GPA2 SA2 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNNA2 GNA2 SA2 NG VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNPA2 GNA2 SAB2 NG VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNDA2 GNA2 SAB2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* group 3: 8 units, gates GPA3 / GNA3
XMPA3 XA GPA3 VDD VDD sg13_hv_pmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMNA3 XA GNA3 VSS VSS sg13_hv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XSPNA3 GPA3 SA3 PG VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPPA3 GPA3 SAB3 PG VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPUA3 GPA3 SA3 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNNA3 GNA3 SA3 NG VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNPA3 GNA3 SAB3 NG VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNDA3 GNA3 SAB3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* group 4: 16 units, gates GPA4 / GNA4
XMPA4 XA GPA4 VDD VDD sg13_hv_pmos w=32u l=0.5u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
XMNA4 XA GNA4 VSS VSS sg13_hv_nmos w=32u l=1u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
XSPNA4 GPA4 SA4 PG VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPPA4 GPA4 SAB4 PG VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPUA4 GPA4 SA4 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNNA4 GNA4 SA4 NG VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNPA4 GNA4 SAB4 NG VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNDA4 GNA4 SAB4 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
*
* ==== output B
* 80 always-on units
XMPB80 XB PG VDD VDD sg13_hv_pmos w=160u l=0.5u ng=80 as=31p ad=30.4p ps=195u pd=190.4u
XMNB80 XB NG VSS VSS sg13_hv_nmos w=160u l=1u ng=80 as=31p ad=30.4p ps=195u pd=190.4u
* group 0: 1 unit, gates GPB0 / GNB0
XMPB0 XB GPB0 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB0 XB GNB0 VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSPNB0 GPB0 SB0 PG VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPPB0 GPB0 SBB0 PG VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPUB0 GPB0 SB0 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNNB0 GNB0 SB0 NG VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNPB0 GNB0 SBB0 NG VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNDB0 GNB0 SBB0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* group 1: 2 units, gates GPB1 / GNB1
XMPB1 XB GPB1 VDD VDD sg13_hv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMNB1 XB GNB1 VSS VSS sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XSPNB1 GPB1 SB1 PG VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPPB1 GPB1 SBB1 PG VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPUB1 GPB1 SB1 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNNB1 GNB1 SB1 NG VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNPB1 GNB1 SBB1 NG VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNDB1 GNB1 SBB1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* group 2: 4 units, gates GPB2 / GNB2
XMPB2 XB GPB2 VDD VDD sg13_hv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMNB2 XB GNB2 VSS VSS sg13_hv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XSPNB2 GPB2 SB2 PG VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPPB2 GPB2 SBB2 PG VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPUB2 GPB2 SB2 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNNB2 GNB2 SB2 NG VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNPB2 GNB2 SBB2 NG VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNDB2 GNB2 SBB2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* group 3: 8 units, gates GPB3 / GNB3
XMPB3 XB GPB3 VDD VDD sg13_hv_pmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMNB3 XB GNB3 VSS VSS sg13_hv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XSPNB3 GPB3 SB3 PG VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPPB3 GPB3 SBB3 PG VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPUB3 GPB3 SB3 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNNB3 GNB3 SB3 NG VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNPB3 GNB3 SBB3 NG VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNDB3 GNB3 SBB3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* group 4: 16 units, gates GPB4 / GNB4
XMPB4 XB GPB4 VDD VDD sg13_hv_pmos w=32u l=0.5u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
XMNB4 XB GNB4 VSS VSS sg13_hv_nmos w=32u l=1u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
XSPNB4 GPB4 SB4 PG VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPPB4 GPB4 SBB4 PG VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPUB4 GPB4 SB4 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNNB4 GNB4 SB4 NG VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNPB4 GNB4 SBB4 NG VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNDB4 GNB4 SBB4 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
*
* ==== Miller compensation, 1 pF each (25.8 x 25.8 um cmim)
XCPA PG XA cap_cmim w=25.82e-6 l=25.82e-6
XCPB PG XB cap_cmim w=25.82e-6 l=25.82e-6
XCNA NG XA cap_cmim w=25.82e-6 l=25.82e-6
XCNB NG XB cap_cmim w=25.82e-6 l=25.82e-6
.ends drv_out
