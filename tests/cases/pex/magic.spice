* test case for kscc/pex.py, written by hand in the form of Magic's flat extraction (ext2spice lvs):
* two segments of 2 fingers on the same nets (XA, NG, VSS), one switch, a dummy of 2 fingers, capacitors
.subckt t VDD VSS NG XA GNA0 SA0
X0 VSS NG XA VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X1 XA NG VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X2 XA NG VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X3 VSS NG XA VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u
+ w=2u l=1u pre_layout=0
X4 GNA0 SA0 NG VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X5 VSS VSS VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X6 VSS VSS VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
C0 XA VSS 12.5f
C1 NG XA 1.5f
.ends t
