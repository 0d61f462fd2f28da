* params_nominal: hand-written test input, not an extraction. The parameter file of the channel model
* (the names kscc/modelfit.py writes to model_params.spice), filled with the design's nominal values at tt
* so that benches/model/channel.sp and fixed.sp run before the extraction exists; copy it into a run
* folder as model_params.spice. Where a value is derived by hand, the line says from what.

* driver: binary groups as drawn (80 units the base), CM loop from stab_drv's |T| = 33.7 dB at 150 kHz
* (tt) into both panels in parallel (|Z| about 2.0 kOhm): |G(150 kHz)| = 24 mS = drv_g0 / 7.6 with the
* pole at 20 kHz; output conductance of 80 units at about 25 uA of quiescent, by hand; output capacitance
* as param_drv reads it at tt (2.5 pF)
.param drv_wa0=1 drv_wa1=2 drv_wa2=4 drv_wa3=8 drv_wa4=16
.param drv_wb0=1 drv_wb1=2 drv_wb2=4 drv_wb3=8 drv_wb4=16
.param drv_g0=0.18 drv_fp=20e3 drv_go=5e-6 drv_co=2.5e-12

* ladder: floor and 20 ohm steps of spice/pir.spice's header; shunt capacitance of its transmission gates
* and wells (about 2100 um of switch width on the path), by hand; dummies keep it flat over codes; 80 % of
* it at the X end, the share param_pir reads at tt
.param pir_r0=140 pir_rs0=20 pir_rs1=40 pir_rs2=80 pir_rs3=160
.param pir_c0=3e-12 pir_cs0=0 pir_cs1=0 pir_cs2=0 pir_cs3=0
.param pir_cx0=2.4e-12 pir_cxs0=0 pir_cxs1=0 pir_cxs2=0 pir_cxs3=0

* charge amplifier: networks as drawn; A(s) with 15 MHz unity gain gives |T| = 7.4 at 150 kHz with the
* panel (stab_ca's lg150 read 6.6..9.4); swing +-1.3 V a side; servo loop crossing 7 kHz (stab_servo);
* input capacitance over the swing as param_ca reads it at tt (1.6 pF)
.param ca_rfb=200e3 ca_cfb=20e-12 ca_a0=3000 ca_fu=15e6 ca_vsat=2.6 ca_fservo=3.5e3 ca_vcm=1.65
.param ca_cin=1.6e-12

* detector: held level at the strobe against the differential peak, tt (spice/magdet.spice's header);
* droop from hold_droop, about +0.7 mV over two slots (70 us)
.param md_p1=0 md_p2=0.05 md_p3=0.1 md_p4=0.2 md_p5=0.5 md_p6=1.0 md_p7=1.5 md_p8=2.2
.param md_h1=0.536 md_h2=0.545 md_h3=0.566 md_h4=0.618 md_h5=0.796 md_h6=1.108 md_h7=1.427 md_h8=1.882
.param md_droop=10

* comparator: no systematic offset in the nominal design (its 3 sigma of 3.1 mV is mismatch)
.param cmp_off=0
