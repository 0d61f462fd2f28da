* The cells of bench ladder
* pir
.subckt pir VDD VSS X PAD
.ends
