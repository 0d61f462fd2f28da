// GENERATED FILE, do not edit: written by tests/logic/make_params.py from
// build/signoff/kumselfcapcal.sim.model/spec/model/tt/model_params.spice, the channel model's
// parameters at corner tt as kscc.modelfit extracted them in the run `make calib` at tt (signoff sim
// signoff/kumselfcapcal.toml model --corner tt -D model_parts=calib): block decks with drv_out its
// extracted layout, every other block its schematic, on commit 1dec45c. Included inside
// tests/logic/kscc_chan_bhv.sv; names, order and SI units (ohm, F, S, Hz, V, V/s) are those of the
// model's interface (kscc.modelfit.ALL_NAMES).
localparam real drv_wa0 = 1.00001825;
localparam real drv_wa1 = 2.00003825;
localparam real drv_wa2 = 4.00022715;
localparam real drv_wa3 = 8.00045504;
localparam real drv_wa4 = 16.0009106;
localparam real drv_wb0 = 1.0000211;
localparam real drv_wb1 = 2.00004228;
localparam real drv_wb2 = 4.0002287;
localparam real drv_wb3 = 8.00045715;
localparam real drv_wb4 = 16.0009231;
localparam real drv_g0 = 3.52018268;
localparam real drv_fp = 4111.99313;
localparam real drv_go = 5.90125244e-06;
localparam real pir_r0 = 142.600764;
localparam real pir_rs0 = 20.5099503;
localparam real pir_rs1 = 41.0199006;
localparam real pir_rs2 = 82.0398012;
localparam real pir_rs3 = 164.079602;
localparam real pir_c0 = 4.16225972e-12;
localparam real pir_cs0 = -7.0083333e-20;
localparam real pir_cs1 = -9.4999997e-21;
localparam real pir_cs2 = -1.64999914e-21;
localparam real pir_cs3 = -3.89999988e-21;
localparam real ca_rfb = 197613.866;
localparam real ca_cfb = 2.00479212e-11;
localparam real ca_a0 = 304.903132;
localparam real ca_fu = 19484762.6;
localparam real ca_vsat = 3.07546488;
localparam real ca_fservo = 3464.58154;
localparam real ca_vcm = 1.65060915;
localparam real md_p1 = 0;
localparam real md_p2 = 0.05;
localparam real md_p3 = 0.1;
localparam real md_p4 = 0.2;
localparam real md_p5 = 0.5;
localparam real md_p6 = 1;
localparam real md_p7 = 1.5;
localparam real md_p8 = 2.2;
localparam real md_h1 = 0.536480842;
localparam real md_h2 = 0.544910709;
localparam real md_h3 = 0.565568048;
localparam real md_h4 = 0.618237744;
localparam real md_h5 = 0.795465051;
localparam real md_h6 = 1.10544497;
localparam real md_h7 = 1.42735506;
localparam real md_h8 = 1.87810564;
localparam real md_droop = 4.78404829;
localparam real cmp_off = -0.000140625027;
