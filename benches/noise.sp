noise: input-referred differential current noise at 150 kHz, panel attached
* Row: noise (noise.in_pa_rthz, max 20 pA/rtHz, schematic .noise at tt). Own figures: the same at the
* drive's extremes, in_lo_pa_rthz (VDRV 0.45 V) and in_hi_pa_rthz (VDRV 2.85 V).
* Input: a differential AC current source between the electrode nodes EA and EB, behind Rp, where the
* touch enters (design review R14: referred at the pads, the figure read about 6 % low, since a current at
* the electrode reaches the pad through Cp || Rp, |Z_Cp / (Z_Cp + Rp)| = 0.94 at 150 kHz); output: VOP - VON;
* the input-referred spectrum (inoise_spectrum, A/rtHz) read at 150 kHz. Every block whose noise reaches
* VOP - VON is in: the bias from its 10 uA IREF (10 MOhm across it), the ICMFB driver (drv_ota and
* drv_out), both pir ladders, the panel, the charge amplifier with its feedback closed as in the channel,
* and the magnitude detector as the CA's load (holding, no reset). Codes as calibrated for the 12 %
* panel on electrode A (313.6 pF): s_a = 10, r_b = 9, at 3.3 V levels through 1 kOhm (as from ls_up).
* .noise is taken at a DC operating point of the drive (1.65 V, then 0.45 and 2.85 V, walked by DC
* sweeps): ngspice has no periodic noise analysis, so the noise over the drive cycle (the input pairs
* hand over, the class-AB output moves) is estimated from these three points, not simulated. Each .noise
* solves its operating point from node sets (benches/ic/nodeset.inc): at 1.65 V the state reached from zero
* with the supply ramped (uic), at each other level the last point of the walk.
* Data: noise.dat (wrdata, x y pairs): the input-referred spectra that the figures are read from, in
* A/rtHz at 140, 150 and 160 kHz, at VDRV 1.65, 0.45 and 2.85 V in that order (python3 -m kscc.datasheet
* plots them). No KLU (it breaks .noise). rshunt = 1 TOhm from every node to ground gives the detector's hold
* capacitors (behind open switches) a DC path for the operating point; its noise, 0.13 fA/rtHz a node,
* is nothing here. Corner parameters: {vdd}.

VSUP vsup 0 dc {vdd} pwl(0 0 5u {vdd})
RSUP vsup VDD 0.5
IREF VDD iref 10u
RREF VDD iref 10Meg
XBIAS VDD 0 iref ibdrv ibca ibmd VCM bias

VDRVS vdrvs 0 dc 1.65
RDRV vdrvs vdrv 50

XOTA VDD 0 vdrv XA XB PG NG ibdrv drv_ota
* s_a = 10 (bits 1, 3), s_b = 0
XOUT VDD 0 PG NG XA XB lo hi lo hi lo hib lob hib lob hib lo lo lo lo lo hib hib hib hib hib drv_out
* r_a = 0, r_b = 9 (bits 0, 3)
XPIRA VDD 0 XA PAD_A lo lo lo lo hib hib hib hib pir
XPIRB VDD 0 XB PAD_B hi lo lo hi lob hib hib lob pir
XCA VDD 0 XA XB VOP VON VCM ibca VON VOP CMC CMC 0 VDD ca
XMD VDD 0 VOP VON lo lo lo HA HB ibmd magdet
VHI his 0 {vdd}
RHI his hi 1k
RHIB his hib 1k
VLO los 0 0
RLO los lo 1k
RLOB los lob 1k

* wire-load estimates as in the channel
XCWXA XA 0 cparasitic c=60f
XCWXB XB 0 cparasitic c=60f
XCWOP VOP 0 cparasitic c=40f
XCWON VON 0 cparasitic c=40f
XCWPA PAD_A 0 cparasitic c=100f
XCWPB PAD_B 0 cparasitic c=100f

* panel: 12 % on electrode A
RPA PAD_A EA 1380
CPA EA 0 313.6p
RPB PAD_B EB 1380
CPB EB 0 280p

IIN EA EB dc 0 ac 1

.option rshunt=1e12
.control
set num_threads=1
* node sets on every node
set nsfree = ""
* each noise analysis makes a spectrum plot and an integrated plot: noise1/noise2, noise3/noise4, ...
* defined start: VDRV 1.65 V, from zero with the supply ramped; by 100 us the servo has settled
tran 50n 100u uic
.include ic/nodeset.inc
noise v(VOP,VON) IIN lin 3 140k 160k
let v = noise1.inoise_spectrum[1] * 1e12
set in_mid = "$&v"
dc VDRVS 1.65 0.45 -0.05
.include ic/nodeset.inc
alter VDRVS dc=0.45
noise v(VOP,VON) IIN lin 3 140k 160k
let v = noise3.inoise_spectrum[1] * 1e12
set in_lo = "$&v"
dc VDRVS 0.45 2.85 0.05
.include ic/nodeset.inc
alter VDRVS dc=2.85
noise v(VOP,VON) IIN lin 3 140k 160k
let v = noise5.inoise_spectrum[1] * 1e12
set in_hi = "$&v"
echo "in_pa_rthz = $in_mid"
echo "in_lo_pa_rthz = $in_lo"
echo "in_hi_pa_rthz = $in_hi"
wrdata noise.dat noise1.inoise_spectrum noise3.inoise_spectrum noise5.inoise_spectrum
* the spectrum over 1 kHz .. 10 MHz at VDRV 1.65 V, for the datasheet (prints nothing: the figures above
* are taken before it)
dc VDRVS 2.85 1.65 -0.05
.include ic/nodeset.inc
alter VDRVS dc=1.65
noise v(VOP,VON) IIN dec 10 1k 10Meg
wrdata noise_wide.dat noise7.inoise_spectrum
.endc
.end
