* param_drv: the ICMFB driver's model parameters (kscc_drv): group weights of both outputs, the CM loop's
* transconductance G(f) and the output admittance. A deck body: `python3 -m kscc.modelfit` writes it into
* its run deck after a title and the corner's .include lines ($SIGNOFF_HEADER, $SIGNOFF_NETLIST).
* Fixture: bias, drv_ota and drv_out as in the channel (VDRV DC 1.65 V through 50 ohm; code bits at 3.3 V
*   levels through 1 kOhm, as from ls_up). Both outputs are held at AC ground: each drain reaches its node
*   XA or XB through a 0 V meter (VIXA, VIXB), and each node has 1 F to a source that is 0 V at DC (the
*   small AC left on XA, XB enters G and the conductance as read, not as zero). At DC the CM loop holds
*   (V_XA + V_XB)/2 on VDRV as in the channel, and 1 kOhm from XA to XB takes the outputs' differential DC
*   current as the channel's CA servo does (XA and XB equal to ten digits at tt). Loads beyond the AC
*   ground (ladders, panels, CA) carry no 150 kHz current here and are left out.
* Operating points: 12, each solved from scratch by its AC run (codes 0 for G(f); each group alone on A,
*   then on B; codes 0 again for the output conductance); option rshunt=1e10 as benches/drv_step.sp
*   (10 GOhm against at most 1 MOhm at 150 kHz). 25..40 s a corner on one core.
* Records (in the run folder):
*   drv_g.dat   wrdata, both outputs at code 0, drive VDRV AC 1, 10 points a decade 1.5 Hz .. 15 MHz
*               (150 kHz is a point): Re, Im of G = (i_A + i_B)/(v(VDRV) - (v(XA) + v(XB))/2), the
*               currents out of the drains; and r = |i_A|/|i_B|
*   printed     drv_r_a0..drv_r_a4: r = |i_A|/|i_B| at 150 kHz with group k alone on A (B at code 0);
*               drv_r_b0..drv_r_b4 the same with group k alone on B (A at code 0): the common gate drive
*               cancels in the ratio, so a weight is 80 (r(2^k)/r(0) - 1) for A and 80 (r(0)/r(2^k) - 1)
*               for B; drv_go and drv_co: Re and Im / (2 pi 150 kHz) of -(i_A - i_B)/(v(XA) - v(XB))
*               at 150 kHz, codes 0, with XA and XB
*               driven +-0.5 V (their mean stays 0: the CM loop idles). The difference of the two outputs
*               is taken because PG and NG still move (the extracted stage couples them to XA and XB
*               unequally: 9.3 and 6.0 mV at +-0.5 V, none with the schematic stage) and drive both outputs
*               alike: read alone, output A gave 21.4 uS and B -9.6 uS, the difference 5.90 uS, as either
*               output with the schematic stage (tt, scratch runs of this deck)
* Corner parameters used: {vdd} (supply and the code bits' high level).

VSUP vsup 0 {vdd}
RSUP vsup VDD 1
IREF VDD iref 10u
RREF VDD iref 10Meg
XBIAS VDD 0 iref ibdrv ibca ibmd VCM bias

* drive: 1.65 V through 50 ohm, AC source for G(f) and the weights
VDRVS vdrvs 0 dc 1.65 ac 1
RDRV vdrvs vdrv 50

XOTA VDD 0 vdrv XA XB PG NG ibdrv drv_ota
XOUT VDD 0 PG NG xao xbo sa0 sa1 sa2 sa3 sa4 sab0 sab1 sab2 sab3 sab4
+ sb0 sb1 sb2 sb3 sb4 sbb0 sbb1 sbb2 sbb3 sbb4 drv_out
VIXA xao XA dc 0
VIXB xbo XB dc 0

* AC ground of the outputs (1 F: 1 ohm at 0.16 Hz), through sources that drive them differentially for
* the output conductance; the differential DC path
CGA XA ga 1
CGB XB gb 1
VGA ga 0 dc 0 ac 0
VGB gb 0 dc 0 ac 0
RD XA XB 1k

* code bits: VPok drives SOk, VNok its complement SOBk (o = A, B), through 1 kOhm as from ls_up
VPA0 pa0 0 dc 0
VPA1 pa1 0 dc 0
VPA2 pa2 0 dc 0
VPA3 pa3 0 dc 0
VPA4 pa4 0 dc 0
VNA0 na0 0 dc {vdd}
VNA1 na1 0 dc {vdd}
VNA2 na2 0 dc {vdd}
VNA3 na3 0 dc {vdd}
VNA4 na4 0 dc {vdd}
VPB0 pb0 0 dc 0
VPB1 pb1 0 dc 0
VPB2 pb2 0 dc 0
VPB3 pb3 0 dc 0
VPB4 pb4 0 dc 0
VNB0 nb0 0 dc {vdd}
VNB1 nb1 0 dc {vdd}
VNB2 nb2 0 dc {vdd}
VNB3 nb3 0 dc {vdd}
VNB4 nb4 0 dc {vdd}
RPA0 pa0 sa0 1k
RPA1 pa1 sa1 1k
RPA2 pa2 sa2 1k
RPA3 pa3 sa3 1k
RPA4 pa4 sa4 1k
RNA0 na0 sab0 1k
RNA1 na1 sab1 1k
RNA2 na2 sab2 1k
RNA3 na3 sab3 1k
RNA4 na4 sab4 1k
RPB0 pb0 sb0 1k
RPB1 pb1 sb1 1k
RPB2 pb2 sb2 1k
RPB3 pb3 sb3 1k
RPB4 pb4 sb4 1k
RNB0 nb0 sbb0 1k
RNB1 nb1 sbb1 1k
RNB2 nb2 sbb2 1k
RNB3 nb3 sbb3 1k
RNB4 nb4 sbb4 1k

.control
set num_threads=1
option rshunt=1e10
save XA XB vdrv vsup i(VIXA) i(VIXB)
op
let vddv = v(vsup)
set vddval = "$&vddv"
destroy all
* codes 0: G(f) and r(0)
ac dec 10 1.5 15meg
let ia = i(VIXA)
let ib = i(VIXB)
let g = (ia + ib)/(v(vdrv) - (v(XA) + v(XB))/2)
let g_re = real(g)
let g_im = imag(g)
let r = mag(ia)/mag(ib)
wrdata drv_g.dat g_re g_im r
destroy all
* each group alone, first on A, then on B
foreach o A B
  foreach k 0 1 2 3 4
    alter VP$o$k dc = $vddval
    alter VN$o$k dc = 0
    ac lin 1 150k 150k
    let drv_r_{$o}{$k} = mag(i(VIXA))/mag(i(VIXB))
    print drv_r_{$o}{$k}
    destroy all
    alter VP$o$k dc = 0
    alter VN$o$k dc = $vddval
  end
end
* codes 0, differential excitation of the drains
alter VDRVS acmag = 0
alter VGA acmag = 0.5
alter VGB acmag = 0.5
alter @VGB[acphase] = 180
ac lin 1 150k 150k
let yo = -(i(VIXA) - i(VIXB))/(v(XA) - v(XB))
let drv_go = real(yo)
let drv_co = imag(yo)/(2*pi*150e3)
print drv_go drv_co
.endc
.end
