model fixed: the Verilog-A model of the channel at fixed codes, beside the transistor channel at the same point
* Codes s_a = 16, s_b = 0, r_a = 0, r_b = 8 (the fixed mid code of the model's agreement figure), the 12 %
* (33.6 pF) on electrode A, no touch, no logic: the codes, the mismatch switch and the touch switch are DC
* sources at logic levels (0 or vddl). The signal path only: driver, ladders, panels, charge amplifier with
* its servo (the detector and the comparator load nothing in the model, so they are left out).
* Parameters: model_params.spice in the run folder, as benches/model/channel.sp; {vddl} the logic supply.
* A run's second file may override the defaults below (the last .param wins): the codes {sa} {sb} {ra} {rb},
* the touch switch {touch} (1: the 40 fF on electrode A closed from the start), the panel's {rp} and its
* mismatch {mis_frac} x 280 pF on electrode A, as in benches/model/channel.sp (kscc/records.py sweeps them
* for the touch response over codes).
* Start from zero (uic); 24 drive periods (160 us): the DC servo settles in the first 20 (133 us, as the
* calibration bench's first window waits), the last 2 whole periods are measured (as on transistors:
* benches/model/fixed_tr.sp).
* Compiled modules: from osdi/ in the run folder, as benches/model/channel.sp.
* Record: fixed.dat (v(vdrv), v(vop) - v(von)); `python3 -m kscc.post fixed` prints amp_v, the 150 kHz
* amplitude (peak) of VOP - VON over the last 2 whole periods (whole-period I/Q against VDRV).
.include model_params.spice
.param vddl=1.2
.param sa=16 sb=0 ra=0 rb=8 touch=0
.param rp=1380 mis_frac=0.12
* bit k of a code, 0 or 1
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}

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
VMIS mis_a 0 {vddl}
VTCH touch_a 0 {vddl * touch}
VLO lo 0 0

* the model channel (as benches/model/channel.sp)
NDRV vdrv xa xb sa0 sa1 sa2 sa3 sa4 sb0 sb1 sb2 sb3 sb4 mdrv
NPIRA xa pad_a ra0 ra1 ra2 ra3 mpir
NPIRB xb pad_b rb0 rb1 rb2 rb3 mpir
NCA xa xb vop von mca
CWXA xa 0 60f
CWXB xb 0 60f
CWPA pad_a 0 100f
CWPB pad_b 0 100f
NPA pad_a mis_a touch_a mpanel
NPB pad_b lo lo mpanel

.model mdrv kscc_drv drv_wa0={drv_wa0} drv_wa1={drv_wa1} drv_wa2={drv_wa2} drv_wa3={drv_wa3}
+ drv_wa4={drv_wa4} drv_wb0={drv_wb0} drv_wb1={drv_wb1} drv_wb2={drv_wb2} drv_wb3={drv_wb3}
+ drv_wb4={drv_wb4} drv_g0={drv_g0} drv_fp={drv_fp} drv_go={drv_go} vth={vddl/2}
.model mpir kscc_pir pir_r0={pir_r0} pir_rs0={pir_rs0} pir_rs1={pir_rs1} pir_rs2={pir_rs2}
+ pir_rs3={pir_rs3} pir_c0={pir_c0} pir_cs0={pir_cs0} pir_cs1={pir_cs1} pir_cs2={pir_cs2}
+ pir_cs3={pir_cs3} vth={vddl/2}
.model mca kscc_ca ca_rfb={ca_rfb} ca_cfb={ca_cfb} ca_a0={ca_a0} ca_fu={ca_fu} ca_vsat={ca_vsat}
+ ca_fservo={ca_fservo} ca_vcm={ca_vcm}
.model mpanel kscc_panel rp={rp} cp=280p cmis={mis_frac * 280e-12} ctouch=40f vth={vddl/2}

.control
pre_osdi osdi/panel.osdi
pre_osdi osdi/drv.osdi
pre_osdi osdi/pir.osdi
pre_osdi osdi/ca.osdi
set num_threads=1
save v(vdrv) v(vop) v(von)
tran 100n 160u 0 100n uic
let vd = v(vop) - v(von)
wrdata fixed.dat v(vdrv) vd
.endc
.end
