* channel: the whole kumselfcapcal receiver channel (top level; benches .include it, signoff lists only its
* leaf cells). One electrode pair A/B: ICMFB driver with split output, input resistor ladders, charge
* amplifier, magnitude detector, comparator and the level shifters to and from the 1.2 V logic.
* Ports
*   VDD VDDL VSS  3.3 V analog supply, 1.2 V logic supply, ground
*   IREF          10 uA bias reference from outside (sunk into the pin)
*   VDRV          drive sine, 150 kHz, 1.65 V +- 1.2 V
*   PAD_A PAD_B   electrode pads (panel behind them)
*   VOP VON       charge-amplifier outputs (observed by benches)
*   HA HB         hold capacitor levels of the magnitude detector (observed by benches)
*   LSA0..4 LSB0..4 LRA0..3 LRB0..3 LPKRST LPKSEL LCMPCLK LHOLD   1.2 V logic inputs (codes, timing, servo hold)
*   LCMP          1.2 V logic output: comparator result, 1 when HA > HB
.subckt channel VDD VDDL VSS IREF VDRV PAD_A PAD_B VOP VON HA HB
+ LSA0 LSA1 LSA2 LSA3 LSA4 LSB0 LSB1 LSB2 LSB3 LSB4 LRA0 LRA1 LRA2 LRA3 LRB0 LRB1 LRB2 LRB3
+ LPKRST LPKSEL LCMPCLK LHOLD LCMP
* bias: 10 uA to each biased block, VCM = VDD/2
XBIAS VDD VSS IREF IB_DRV IB_CA IB_MD VCM bias
* ICMFB driver: OTA senses the CM of XA/XB against VDRV and drives the shared gates PG/NG of both
* segmented outputs
XOTA VDD VSS VDRV XA XB PG NG IB_DRV drv_ota
XOUT VDD VSS PG NG XA XB SA0 SA1 SA2 SA3 SA4 SAB0 SAB1 SAB2 SAB3 SAB4
+ SB0 SB1 SB2 SB3 SB4 SBB0 SBB1 SBB2 SBB3 SBB4 drv_out
* input resistor ladders, one per electrode
XPIRA VDD VSS XA PAD_A RA0 RA1 RA2 RA3 RAB0 RAB1 RAB2 RAB3 pir
XPIRB VDD VSS XB PAD_B RB0 RB1 RB2 RB3 RBB0 RBB1 RBB2 RBB3 pir
* charge amplifier; feedback far ends and the CMFB loop closed here (loop-break points for benches)
XCA VDD VSS XA XB VOP VON VCM IB_CA VON VOP CMC CMC HOLD HOLDB ca
* magnitude detector and comparator
XMD VDD VSS VOP VON PKRST PKSEL CMPCLK HA HB IB_MD magdet
XCMP VDD VSS HA HB CMPCLK CMPO comp
XLSD VDD VDDL VSS CMPO LCMP LCMPB ls_dn
* level shifters 1.2 V -> 3.3 V: 5 + 5 drive bits, 4 + 4 resistor bits, PK_RST, PK_SEL, CMP_CLK, HOLD
XLSA0 VDD VDDL VSS LSA0 SA0 SAB0 ls_up
XLSA1 VDD VDDL VSS LSA1 SA1 SAB1 ls_up
XLSA2 VDD VDDL VSS LSA2 SA2 SAB2 ls_up
XLSA3 VDD VDDL VSS LSA3 SA3 SAB3 ls_up
XLSA4 VDD VDDL VSS LSA4 SA4 SAB4 ls_up
XLSB0 VDD VDDL VSS LSB0 SB0 SBB0 ls_up
XLSB1 VDD VDDL VSS LSB1 SB1 SBB1 ls_up
XLSB2 VDD VDDL VSS LSB2 SB2 SBB2 ls_up
XLSB3 VDD VDDL VSS LSB3 SB3 SBB3 ls_up
XLSB4 VDD VDDL VSS LSB4 SB4 SBB4 ls_up
XLRA0 VDD VDDL VSS LRA0 RA0 RAB0 ls_up
XLRA1 VDD VDDL VSS LRA1 RA1 RAB1 ls_up
XLRA2 VDD VDDL VSS LRA2 RA2 RAB2 ls_up
XLRA3 VDD VDDL VSS LRA3 RA3 RAB3 ls_up
XLRB0 VDD VDDL VSS LRB0 RB0 RBB0 ls_up
XLRB1 VDD VDDL VSS LRB1 RB1 RBB1 ls_up
XLRB2 VDD VDDL VSS LRB2 RB2 RBB2 ls_up
XLRB3 VDD VDDL VSS LRB3 RB3 RBB3 ls_up
XLPR  VDD VDDL VSS LPKRST PKRST PKRSTB ls_up
XLPS  VDD VDDL VSS LPKSEL PKSEL PKSELB ls_up
XLCC  VDD VDDL VSS LCMPCLK CMPCLK CMPCLKB ls_up
XLHS  VDD VDDL VSS LHOLD HOLD HOLDB ls_up
* estimated wire loads (kit cparasitic), long nets of a first floorplan outside the drawn output stage:
* driver outputs to the ladders and the CA inputs (about 300 um of Metal2-3), the CA outputs to the
* detector, the ladder-to-pad runs. The output gates PG/NG across both output arrays are drawn now:
* their wiring comes with drv_out's extracted netlist.
XCWXA XA VSS cparasitic c=60f
XCWXB XB VSS cparasitic c=60f
XCWOP VOP VSS cparasitic c=40f
XCWON VON VSS cparasitic c=40f
XCWPA PAD_A VSS cparasitic c=100f
XCWPB PAD_B VSS cparasitic c=100f
.ends channel
