model channel: the Verilog-A model of the channel, calibrating with the logic in d_cosim
* Wired as spice/channel.spice and run as benches/calib.sp (same logic image, clock, drive, panel, windows
* and record); no level shifters: the logic's bridges drive the model's inputs at vddl.
* ngspice lowercases pre_ lines and resolves them from the deck's folder: kscc/model.py links osdi/ to
* build/model and calib_top.vvp from build/rtl into the run folder beside this deck's copy.
* The last .param wins: a run's second file (over.spice) sets heavy, the panel and vddl.
.include model_params.spice
.param heavy=1 vddl=1.2
* panel: Rp per side (rp sets both), mis_frac x 280 pF on the heavy electrode (1: A, 2: B)
.param rp=1380 mis_frac=0.12
.param rp_a={rp} rp_b={rp}

* drive and clock (as benches/calib.sp)
VDRV vdrv_s 0 sin(1.65 1.2 150k 0 0 0)
RDRV vdrv_s vdrv 50
VCLK clk_s 0 sin({vddl/2} {vddl/2} 1.2Meg 200n 0 -90)
RCLK clk_s clk 100
CCLK clk 0 10f

* the model channel
NDRV vdrv xa xb sa0 sa1 sa2 sa3 sa4 sb0 sb1 sb2 sb3 sb4 mdrv
NPIRA xa pad_a ra0 ra1 ra2 ra3 mpir
NPIRB xb pad_b rb0 rb1 rb2 rb3 mpir
NCA xa xb vop von hold mca
NMD vop von pkrst pksel cmpclk ha hb mmd
NCMP ha hb cmpclk lcmp mcmp
CWXA xa 0 60f
CWXB xb 0 60f
CWPA pad_a 0 100f
CWPB pad_b 0 100f

* panel: electrode A (touch here) and B; the sequencer's mis switches the 12 % onto the heavy side
NPA pad_a mis_a touch mpanel_a
NPB pad_b mis_b 0 mpanel_b
EMA mis_a 0 mis 0 {heavy == 1 ? 1 : 0}
EMB mis_b 0 mis 0 {heavy == 2 ? 1 : 0}

.model mdrv kscc_drv drv_wa0={drv_wa0} drv_wa1={drv_wa1} drv_wa2={drv_wa2} drv_wa3={drv_wa3}
+ drv_wa4={drv_wa4} drv_wb0={drv_wb0} drv_wb1={drv_wb1} drv_wb2={drv_wb2} drv_wb3={drv_wb3}
+ drv_wb4={drv_wb4} drv_g0={drv_g0} drv_fp={drv_fp} drv_go={drv_go} drv_co={drv_co} vth={vddl/2}
.model mpir kscc_pir pir_r0={pir_r0} pir_rs0={pir_rs0} pir_rs1={pir_rs1} pir_rs2={pir_rs2}
+ pir_rs3={pir_rs3} pir_c0={pir_c0} pir_cs0={pir_cs0} pir_cs1={pir_cs1} pir_cs2={pir_cs2}
+ pir_cs3={pir_cs3} pir_cx0={pir_cx0} pir_cxs0={pir_cxs0} pir_cxs1={pir_cxs1} pir_cxs2={pir_cxs2}
+ pir_cxs3={pir_cxs3} vth={vddl/2}
.model mca kscc_ca ca_rfb={ca_rfb} ca_cfb={ca_cfb} ca_a0={ca_a0} ca_fu={ca_fu} ca_vsat={ca_vsat}
+ ca_fservo={ca_fservo} ca_vcm={ca_vcm} ca_cin={ca_cin} vth={vddl/2}
.model mmd kscc_magdet md_p1={md_p1} md_p2={md_p2} md_p3={md_p3} md_p4={md_p4} md_p5={md_p5}
+ md_p6={md_p6} md_p7={md_p7} md_p8={md_p8} md_h1={md_h1} md_h2={md_h2} md_h3={md_h3} md_h4={md_h4}
+ md_h5={md_h5} md_h6={md_h6} md_h7={md_h7} md_h8={md_h8} md_droop={md_droop} vth={vddl/2}
.model mcmp kscc_comp cmp_off={cmp_off} vddl={vddl} vth={vddl/2}
.model mpanel_a kscc_panel rp={rp_a} cp=280p cmis={mis_frac * 280e-12} ctouch=40f vth={vddl/2}
.model mpanel_b kscc_panel rp={rp_b} cp=280p cmis={mis_frac * 280e-12} ctouch=0 vth={vddl/2}

* logic: kscc_cal with the bench sequencer, in Icarus (as benches/calib.sp)
AIN [clk lcmp] [dclk dcmp] tologic
.model tologic adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1n fall_delay=1n
ALOG [dclk dcmp]
+ [dsa4 dsa3 dsa2 dsa1 dsa0 dsb4 dsb3 dsb2 dsb1 dsb0 dra3 dra2 dra1 dra0 drb3 drb2 drb1 drb0
+  dpkrst dpksel dcmpclk dhold ddone drstn dmis dtouch dwin2 dwin1 dwin0 dfin derr] calib
.model calib d_cosim simulation="ivlng" sim_args=["calib_top.vvp"]
AOUT [dsa0 dsa1 dsa2 dsa3 dsa4 dsb0 dsb1 dsb2 dsb3 dsb4 dra0 dra1 dra2 dra3 drb0 drb1 drb2 drb3
+     dpkrst dpksel dcmpclk dhold]
+    [sa0 sa1 sa2 sa3 sa4 sb0 sb1 sb2 sb3 sb4 ra0 ra1 ra2 ra3 rb0 rb1 rb2 rb3 pkrst pksel cmpclk hold] fromlogic
ASEQ [ddone drstn dmis dtouch dwin0 dwin1 dwin2 dfin derr] [done rstn mis touch win0 win1 win2 fin err] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vddl} out_undef=0 t_rise=2n t_fall=2n
RLD1 done 0 1Meg
RLD2 fin 0 1Meg
RLD3 err 0 1Meg

.control
pre_osdi osdi/panel.osdi
pre_osdi osdi/drv.osdi
pre_osdi osdi/pir.osdi
pre_osdi osdi/ca.osdi
pre_osdi osdi/magdet.osdi
pre_osdi osdi/comp.osdi
set num_threads=1
set xtrtol=7
shell ln -sf $ROOT/build/rtl/calib_top.vvp calib_top.vvp
save v(vdrv) v(vop) v(von) v(win0) v(win1) v(win2) v(rstn) v(done) v(fin) v(err)
+ v(sa0) v(sa1) v(sa2) v(sa3) v(sa4) v(sb0) v(sb1) v(sb2) v(sb3) v(sb4)
+ v(ra0) v(ra1) v(ra2) v(ra3) v(rb0) v(rb1) v(rb2) v(rb3) v(ha) v(hb)
* start from zero, as calib.sp: the servo settles before the first window (133 us)
stop when v(fin) > 0.6
tran 100n 9m 0 100n uic
* as benches/calib.sp: the record as simulated, buses and windows as integers (threshold 0.5 V)
let vd = v(vop) - v(von)
let win = (v(win0) gt 0.5) + 2 * (v(win1) gt 0.5) + 4 * (v(win2) gt 0.5)
let sa = (v(sa0) gt 0.5) + 2 * (v(sa1) gt 0.5) + 4 * (v(sa2) gt 0.5) + 8 * (v(sa3) gt 0.5) + 16 * (v(sa4) gt 0.5)
let sb = (v(sb0) gt 0.5) + 2 * (v(sb1) gt 0.5) + 4 * (v(sb2) gt 0.5) + 8 * (v(sb3) gt 0.5) + 16 * (v(sb4) gt 0.5)
let ra = (v(ra0) gt 0.5) + 2 * (v(ra1) gt 0.5) + 4 * (v(ra2) gt 0.5) + 8 * (v(ra3) gt 0.5)
let rb = (v(rb0) gt 0.5) + 2 * (v(rb1) gt 0.5) + 4 * (v(rb2) gt 0.5) + 8 * (v(rb3) gt 0.5)
wrdata calib.dat v(vdrv) vd win v(rstn) v(done) sa sb ra rb v(ha) v(hb) v(err)
.endc
.end
