model fixed: the Verilog-A model of the channel at fixed codes, beside the transistor channel at the same point
* The signal path only (driver, ladders, panels, charge amplifier with its servo), codes and switches
* from DC sources at logic levels; parameters and compiled modules as benches/model/channel.sp.
* The last .param wins: a run's second file sets the codes, the touch, the panel and vddl.
.include model_params.spice
.param vddl=1.2
.param sa=16 sb=0 ra=0 rb=8 touch=0
* panel: Rp per side (rp sets both), mis_frac x 280 pF on the heavy electrode (1: A, 2: B)
.param heavy=1 rp=1380 mis_frac=0.12
.param rp_a={rp} rp_b={rp}
* bit k of a code, 0 or 1
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}

* drive
VDRV vdrv_s 0 sin(1.65 1.2 150k 0 0 0)
RDRV vdrv_s vdrv 50

* codes, the mismatch switch and the touch switch at logic levels
VSA0 sa0 0 {vddl * bit(sa, 0)}
VSA1 sa1 0 {vddl * bit(sa, 1)}
VSA2 sa2 0 {vddl * bit(sa, 2)}
VSA3 sa3 0 {vddl * bit(sa, 3)}
VSA4 sa4 0 {vddl * bit(sa, 4)}
VSB0 sb0 0 {vddl * bit(sb, 0)}
VSB1 sb1 0 {vddl * bit(sb, 1)}
VSB2 sb2 0 {vddl * bit(sb, 2)}
VSB3 sb3 0 {vddl * bit(sb, 3)}
VSB4 sb4 0 {vddl * bit(sb, 4)}
VRA0 ra0 0 {vddl * bit(ra, 0)}
VRA1 ra1 0 {vddl * bit(ra, 1)}
VRA2 ra2 0 {vddl * bit(ra, 2)}
VRA3 ra3 0 {vddl * bit(ra, 3)}
VRB0 rb0 0 {vddl * bit(rb, 0)}
VRB1 rb1 0 {vddl * bit(rb, 1)}
VRB2 rb2 0 {vddl * bit(rb, 2)}
VRB3 rb3 0 {vddl * bit(rb, 3)}
VMSA mis_a 0 {heavy == 1 ? vddl : 0}
VMSB mis_b 0 {heavy == 2 ? vddl : 0}
VTCH touch_a 0 {vddl * touch}
VLO lo 0 0

* the model channel (as benches/model/channel.sp)
NDRV vdrv xa xb sa0 sa1 sa2 sa3 sa4 sb0 sb1 sb2 sb3 sb4 mdrv
NPIRA xa pad_a ra0 ra1 ra2 ra3 mpir
NPIRB xb pad_b rb0 rb1 rb2 rb3 mpir
NCA xa xb vop von lo mca
CWXA xa 0 60f
CWXB xb 0 60f
CWPA pad_a 0 100f
CWPB pad_b 0 100f
NPA pad_a mis_a touch_a mpanel_a
NPB pad_b mis_b lo mpanel_b

.model mdrv kscc_drv drv_wa0={drv_wa0} drv_wa1={drv_wa1} drv_wa2={drv_wa2} drv_wa3={drv_wa3}
+ drv_wa4={drv_wa4} drv_wb0={drv_wb0} drv_wb1={drv_wb1} drv_wb2={drv_wb2} drv_wb3={drv_wb3}
+ drv_wb4={drv_wb4} drv_g0={drv_g0} drv_fp={drv_fp} drv_go={drv_go} drv_co={drv_co} vth={vddl/2}
.model mpir kscc_pir pir_r0={pir_r0} pir_rs0={pir_rs0} pir_rs1={pir_rs1} pir_rs2={pir_rs2}
+ pir_rs3={pir_rs3} pir_c0={pir_c0} pir_cs0={pir_cs0} pir_cs1={pir_cs1} pir_cs2={pir_cs2}
+ pir_cs3={pir_cs3} pir_cx0={pir_cx0} pir_cxs0={pir_cxs0} pir_cxs1={pir_cxs1} pir_cxs2={pir_cxs2}
+ pir_cxs3={pir_cxs3} vth={vddl/2}
.model mca kscc_ca ca_rfb={ca_rfb} ca_cfb={ca_cfb} ca_a0={ca_a0} ca_fu={ca_fu} ca_vsat={ca_vsat}
+ ca_fservo={ca_fservo} ca_vcm={ca_vcm} ca_cin={ca_cin} vth={vddl/2}
.model mpanel_a kscc_panel rp={rp_a} cp=280p cmis={mis_frac * 280e-12} ctouch=40f vth={vddl/2}
.model mpanel_b kscc_panel rp={rp_b} cp=280p cmis={mis_frac * 280e-12} ctouch=0 vth={vddl/2}

.control
pre_osdi osdi/panel.osdi
pre_osdi osdi/drv.osdi
pre_osdi osdi/pir.osdi
pre_osdi osdi/ca.osdi
set num_threads=1
* start from zero; 24 periods, the servo settled, the last two read by kscc/post.py
save v(vdrv) v(vop) v(von)
tran 100n 160u 0 100n uic
let vd = v(vop) - v(von)
wrdata fixed.dat v(vdrv) vd
.endc
.end
