* The cells of bench noise
* drv_out, extracted by the project
* drv_out
.subckt drv_out VDD VSS PG NG XA XB
.ends
* pir
.subckt pir VDD VSS X PAD
.ends
