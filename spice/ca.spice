* ca: charge amplifier. Fully differential folded-cascode OTA with a complementary rail-to-rail input
* pair whose tails are current-steered (constant gm), folding sources that track the steered tail
* currents, RFB || CFB feedback networks and a continuous-time CMFB (ca_amp), and a slow differential DC
* servo that takes the driver's differential DC current off RFB (ca_servo). ca is the two, its integrator
* node tied inside; the two parts are cells of their own only so that benches can break the servo's loop.
* Ports
*   VDD, VSS  3.3 V supply (3.135..3.465 V)
*   XA, XB    inputs: drv_out drains, pir ladders and the panel; ride on VDRV (0.45..2.85 V, 150 kHz);
*             each sees RFB || CFB to FA / FB, and the servo's output sink and source. XA up drives VON
*             down (and VOP up).
*   VOP, VON  outputs, common mode held at VCM; load: magdet, the feedback networks, the servo's gates
*   VCM       input: VDD/2 from bias (CMFB reference, gate load only)
*   IB        input: 10 uA sunk by bias; ends in the PMOS diode MPB0, the only bias of this block
*   HOLD, HOLDB  3.3 V levels from ls_up: HOLD high opens the DC servo's integrator (held value kept)
*   FA, FB    far ends of the feedback networks (RFB || CFB to XA, XB); the channel ties FA = VON, FB = VOP
*   CMO       output of the CMFB amplifier (diode MD2), CMI the gates it controls (sinks MNS1/2); the channel
*             ties CMO = CMI. FA/FB and CMO/CMI are the loop breaks of benches stab_ca and stab_cmfb; the
*             servo's is its integrator node (bench stab_servo).
* Rows: ca_stability, ca_loop_gain (benches/stab_ca.sp), cmfb_stability (benches/stab_cmfb.sp),
* ca_cm_ripple, ca_gm (benches/ca_cm.sp), servo_* (benches/stab_servo.sp), ca_dc, ca_dc_mismatch
* (benches/ca_dc.sp), thd_ca_guard_mismatch (benches/thd.sp); through the channel offset, main_cut,
* main_touch, noise, power, model_agree.
* Sized at tt from build/gmid/{nmos,pmos}_tt.npz (gm/ID points named beside each device); the servo's
* long devices (L 4..16 um, beyond the tables) from operating points at the corners.
*
* Currents (tt): steered tail I_T = 216 uA: the P pair carries I_P, the N pair I_N, I_P + I_N = I_T
* (I_P = I_N at input CM 1.65 V at tt, 1.55 V at ss_cold, 1.75 V at ff_hot).
* Folding sources track the steering: top sources I_C + I_N/2, bottom sinks I_C (CMFB) + I_P/2, so both
* cascode branches carry I_C = 87 uA at every input common mode (86.4..87.5 uA over 0.45..2.85 V, a DC
* sweep at tt) and the output CM current does not move when the tail moves from one pair to the other.
* Supply current at tt (DC sweep of the input CM, stab_servo's loads): the amplifier 508 uA (input CM below
* 1.45 V) to 727 uA (above 1.85 V), the servo 91 uA.
.subckt ca VDD VSS XA XB VOP VON VCM IB FA FB CMO CMI HOLD HOLDB
* the amplifier (folded cascode, feedback networks, CMFB) and its differential DC servo; the servo's
* integrator output SV drives its output stage directly (the loop break of bench stab_servo)
XAMP VDD VSS XA XB VOP VON VCM IB FA FB CMO CMI NC PC ca_amp
XSRV VDD VSS XA XB VOP VON IB NC PC SV SV HOLD HOLDB ca_servo
.ends ca

.subckt ca_amp VDD VSS XA XB VOP VON VCM IB FA FB CMO CMI NC PC

* ---- bias: IB diode and its PMOS copies. The diode's two fingers are 10.4 um, the copies' unit finger
* 12 um (L = 1 um): each copy carries 12/10.4 = 1.154 x its share of IB, 6.35 uA a finger at tt (IB arrives
* at 11.0 uA), gm/ID 9; the whole amplifier and its servo run 15 % above the first cut, for loop gain at
* 150 kHz (row ca_loop_gain, design review R11)
XMPB0 IB  IB VDD VDD sg13_hv_pmos w=20.8u l=1u ng=2 as=7.072p ad=3.952p ps=42.96u pd=21.56u
* P tail I_T = 34 fingers = 216 uA at tt
XMPT  SP  IB VDD VDD sg13_hv_pmos w=408u l=1u ng=34 as=81.12p ad=77.52p ps=445.5u pd=420.9u
* I_T/17 (2 fingers, 12.7 uA) into the bottom tracking node NQ
XMPR  NQ  IB VDD VDD sg13_hv_pmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
* 12.7 uA into the NMOS bias diode MNB0
XMPN  NB  IB VDD VDD sg13_hv_pmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
* 6.35 uA into the NMOS cascode bias diode MNCB
XMPK  NC  IB VDD VDD sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* CMFB error pair tail, 8 fingers, 51 uA
XMPE  ET  IB VDD VDD sg13_hv_pmos w=96u l=1u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u
* NMOS bias diode, 12.7 uA, gm/ID 9.5 at L = 2 um (0.79 uA/um): 4 fingers of 4 um (L = 2 um: the copies sit 1.5 V higher
* than the diode)
XMNB0 NB  NB VSS VSS sg13_hv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* I_C/8.5: 3/4 of MNB0's current, 9.5 uA (10.2 uA at its 2.3 V drain) into the top tracking diode MPDT
XMNF  PT  NB VSS VSS sg13_hv_nmos w=12u l=2u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
* 6.35 uA out of the PMOS cascode bias diode MPCB
XMNK  PC  NB VSS VSS sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* cascode gate biases: diodes in strong inversion at 6.35 uA. NC = 1.3 V (tt; 1.26..1.34 V) puts the bottom folding nodes near
* 0.43 V (NMOS L = 2 um: 8.9 uA/um at VGS 1.2 V, scaled to L = 8 um); PC = VDD - 1.2 V puts the top
* folding nodes near VDD - 0.35 V (PMOS L = 2 um: 2.1 uA/um at VSG 1.2 V)
XMNCB NC  NC VSS VSS sg13_hv_nmos w=2.2u l=8u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XMPCB PC  PC VDD VDD sg13_hv_pmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* ---- steering: MS takes the P tail to the N pair as the input CM rises past VRS (1.58 V at tt)
* VRS = 0.48 VDD from an rppd divider (343k / 317k, 5 uA), decoupled by 4 pF (kick from SP through MS)
XRS1  VDD VRS VSS rppd w=0.5e-6 l=659.7e-6 b=0
XRS2  VRS VSS VSS rppd w=0.5e-6 l=609.0e-6 b=0
XCRS  VRS VSS cap_cmim w=52e-6 l=52e-6
* MS: half the width of one P device, so the crossover sits a little above VRS (1.65 V at tt)
XMS   DN  VRS SP VDD sg13_hv_pmos w=700u l=0.5u ng=28 as=140.5p ad=133p ps=761.2u pd=710.6u
* I_N diode and N tail 1:1 (gm/ID 9 at 216 uA, L = 2 um: 17 fingers of 15 um); L = 2 um and
* the tail cascode keep the copies within a few % while SN moves 0.6..2.1 V
XMND  DN  DN VSS VSS sg13_hv_nmos w=255u l=2u ng=17 as=50.7p ad=50.7p ps=276.8u pd=276.8u
XMNT  SNT DN VSS VSS sg13_hv_nmos w=255u l=2u ng=17 as=50.7p ad=50.7p ps=276.8u pd=276.8u
* N tail cascode: 216 uA at gm/ID 10.5, L = 0.5 um (3.4 uA/um)
XMNTC SN  NC SNT VSS sg13_hv_nmos w=64u l=0.5u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
* copies of I_N/17 (one finger), cascoded: into the top tracking diode, and out of the bottom tracking node
XMCT  PT1 DN VSS VSS sg13_hv_nmos w=15u l=2u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
XMKT  PT  NC PT1 VSS sg13_hv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMCB  NQ1 DN VSS VSS sg13_hv_nmos w=15u l=2u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
XMKB  NQ  NC NQ1 VSS sg13_hv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* top tracking diode: I_C/8.5 + I_N/17 = 10..23 uA, PMOS L = 2 um, two 13.5 um fingers
XMPDT PT  PT VDD VDD sg13_hv_pmos w=27u l=2u ng=2 as=9.18p ad=5.13p ps=55.36u pd=27.76u
* bottom tracking diode: I_T/17 - I_N/17 = I_P/17 = 0..12.7 uA, NMOS L = 2 um, two 7.5 um fingers
XMNDB NQ  NQ VSS VSS sg13_hv_nmos w=15u l=2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u

* ---- input pairs. P: 108 uA a device alone (CM 0.45 V) at gm/ID 20 (L = 0.5 um, 0.077 uA/um): 1400 um,
* so that a side keeps >= 1.5 mS at ff_hot, where PMOS gm/ID tops out at 21 (simulated per-side gm,
* minimum over 0.45..2.85 V: 2.26 mS tt, 2.47 mS ss_cold, 2.04 mS ff_hot; signoff sim
* signoff/kumselfcapcal.toml ca_cm, schematic). Bulk at VDD.
XMPA  BN  XA SP VDD sg13_hv_pmos w=1400u l=0.5u ng=56 as=273.5p ad=266p ps=1472u pd=1421u
XMPB  BP  XB SP VDD sg13_hv_pmos w=1400u l=0.5u ng=56 as=273.5p ad=266p ps=1472u pd=1421u
* N: 108 uA a device alone (CM 2.85 V) at gm/ID 22 (L = 0.5 um, 0.27 uA/um): 400 um
XMNA  TN  XA SN VSS sg13_hv_nmos w=400u l=0.5u ng=16 as=83.5p ad=76p ps=456.7u pd=406.1u
XMNB  TP  XB SN VSS sg13_hv_nmos w=400u l=0.5u ng=16 as=83.5p ad=76p ps=456.7u pd=406.1u

* ---- folding sources and cascodes
* top sources 8.5 x MPDT (17 fingers of 13.5 um): I_C + I_N/2 = 87..195 uA, gm/ID 9..6 at L = 2 um
* (low gm for noise)
XMPF1 TP  PT VDD VDD sg13_hv_pmos w=229.5u l=2u ng=17 as=45.63p ad=45.63p ps=249.8u pd=249.8u
XMPF2 TN  PT VDD VDD sg13_hv_pmos w=229.5u l=2u ng=17 as=45.63p ad=45.63p ps=249.8u pd=249.8u
* top cascodes: I_C = 87 uA at gm/ID 11, L = 0.5 um (0.73 uA/um); with the bottom cascodes they set the
* folding pole: Gm(f) reaches -45 deg at 180..230 MHz
XMPC1 VOP PC  TP VDD sg13_hv_pmos w=120u l=0.5u ng=6 as=28.8p ad=22.8p ps=162.9u pd=122.3u
XMPC2 VON PC  TN VDD sg13_hv_pmos w=120u l=0.5u ng=6 as=28.8p ad=22.8p ps=162.9u pd=122.3u
* bottom cascodes: I_C at gm/ID 13, L = 0.5 um (1.8 uA/um)
XMNC1 VOP NC  BP VSS sg13_hv_nmos w=48u l=0.5u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
XMNC2 VON NC  BN VSS sg13_hv_nmos w=48u l=0.5u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
* bottom tracking sinks 8.5 x MNDB (17 fingers of 7.5 um): I_P/2 = 0..108 uA
XMNQ1 BP  NQ VSS VSS sg13_hv_nmos w=127.5u l=2u ng=17 as=25.35p ad=25.35p ps=141.8u pd=141.8u
XMNQ2 BN  NQ VSS VSS sg13_hv_nmos w=127.5u l=2u ng=17 as=25.35p ad=25.35p ps=141.8u pd=141.8u
* bottom CMFB sinks 10.5 x MD2: I_C = 87 uA nominal, gm/ID 9 at L = 1 um; swing +-23 uA and more
* at 150 kHz with the feedback networks' CM current
XMNS1 BP  CMI VSS VSS sg13_hv_nmos w=39.9u l=1u ng=6 as=9.576p ad=7.581p ps=56.08u pd=42.18u
XMNS2 BN  CMI VSS VSS sg13_hv_nmos w=39.9u l=1u ng=6 as=9.576p ad=7.581p ps=56.08u pd=42.18u

* ---- CMFB: rppd/cmim average of the outputs against VCM
* sense: 2 x 1 MOhm (w 0.5 um; 1 MOhm of differential load, 20 x RFB || CFB at 150 kHz), each with
* 0.3 pF across it (zero at 530 kHz, a capacitive sense above)
XRC1  VOP CMS VSS rppd w=0.5e-6 l=1922.8e-6 b=0
XRC2  VON CMS VSS rppd w=0.5e-6 l=1922.8e-6 b=0
XCC1  VOP CMS cap_cmim w=14.1e-6 l=14.1e-6
XCC2  VON CMS cap_cmim w=14.1e-6 l=14.1e-6
* error pair: 25 uA a device at gm/ID 17, L = 0.5 um (0.18 uA/um): gm 0.43 mS
XME1  ED  CMS ET VDD sg13_hv_pmos w=144u l=0.5u ng=8 as=32.76p ad=27.36p ps=183.6u pd=147u
XME2  CMO VCM ET VDD sg13_hv_pmos w=144u l=0.5u ng=8 as=32.76p ad=27.36p ps=183.6u pd=147u
* ME1's current, mirrored at 2/3 (MD4) out of CMO: adds its signal and leaves a third in MD2
XMD3  ED  ED VSS VSS sg13_hv_nmos w=13.2u l=1u ng=3 as=3.168p ad=3.168p ps=19.04u pd=19.04u
XMD4  CMO ED VSS VSS sg13_hv_nmos w=8.8u l=1u ng=2 as=2.992p ad=1.672p ps=18.96u pd=9.56u
* CMO diode at 8.3 uA; the sinks are 10.5 of it: CM control gm = 10.5 * (5/3) * gm_ME / 2, about 3.5 mS
* per output: CM loop gain 142..151 at 150 kHz (benches/stab_cmfb.sp), output CM ripple 7.8..8.7 mV
* against the 23 uA of feedback-network current (benches/ca_cm.sp; tt, ss_cold, ff_hot, schematic)
XMD2  CMO CMO VSS VSS sg13_hv_nmos w=3.8u l=1u ng=1 as=1.292p ad=1.292p ps=8.28u pd=8.28u

* ---- feedback networks: RFB = 200 kOhm (rppd w 1 um: 260 ohm/sq, 2 x 35 ohm heads), CFB = 20 pF
* (cmim 115.4 um square, 1.5 fF/um^2 plus edge): 51 kOhm at 150 kHz
XRF1  FA  XA VSS rppd w=1e-6 l=768.96e-6 b=0
XCF1  FA  XA cap_cmim w=115.4e-6 l=115.4e-6
XRF2  FB  XB VSS rppd w=1e-6 l=768.96e-6 b=0
XCF2  FB  XB cap_cmim w=115.4e-6 l=115.4e-6

* ---- output load capacitors, 0.6 pF each: with the magdet gates (1 pF) and the wiring they put the
* differential crossover at 17..26 MHz (panel beta near 0.85 there), below a third of the folding pole,
* and keep the CM load capacitive above the panel's Rp; larger ones cost loop gain at 150 kHz
XCL1  VOP VSS cap_cmim w=20e-6 l=20e-6
XCL2  VON VSS cap_cmim w=20e-6 l=20e-6
.ends ca_amp

.subckt ca_servo VDD VSS XA XB VOP VON IB NC PC SO SI HOLD HOLDB
* Differential DC servo (design review R10, R19; architecture, DC path of the driver's differential
* current). The driver's output units leave 1..4 uA of DC between XA and XB (first cut, 5 samples at tt)
* whose only path was RFB: 0.8..1.6 V at VOP - VON. This loop senses VOP - VON with gates only,
* integrates it on XSCI and returns a purely differential current into XA and XB (into XA = -(into XB)),
* so that current flows here instead of RFB:
*   Vd = VOP - VON -> i = Vd/(8 RS) into SO (sense degenerated by RS, folded, divided by 16)
*   -> SO - NC on XSCI (an integrator; the far plate on NC, the reference of the output pair, so that
*   noise on NC reaches both gates of the output pair alike) -> output pair, degenerated by 2 x R2, into
*   the NMOS sinks on XA, XB against fixed PMOS sources: 12 uS of differential current per volt.
*   Loop gain 2 RFB G2 G1 / (s CI) with the RFB CFB pole at 40 kHz: a first-order loop crossing at
*   6.9..7.1 kHz at tt (6.0..8.1 kHz over the corners), phase margin 80.4..81.3 deg, DC loop gain 287..341
*   (the integrator's own DC gain, about 65, with outputs of 0.25 uA on L = 16 um), 0.81..1.48 % more CA
*   transimpedance at 150 kHz, settled from 1.6 V of DC to 20 mV 75..103 us after power-up (88 us at tt);
*   input CM 0.45, 1.65, 2.85 V, tt, ss_cold, ff_hot (signoff sim signoff/kumselfcapcal.toml stab_servo,
*   schematic). CA output DC at calibrated codes 11..16 mV over the corners, 4..28 mV over 5 mismatch
*   samples at tt (bench ca_dc); the thd bench's CA differential peak 0.53..0.71 V over its 5 samples, where
*   the first cut read 0.84..1.59 V, mostly this DC (signoff sim signoff/kumselfcapcal.toml thd, schematic).
* Ports: VOP, VON (sensed, gate load under 0.4 pF each, no resistive load); XA, XB (outputs, NMOS sinks and
* PMOS sources only, drains on XA, XB: they ride 0.45..2.85 V at 150 kHz and stay saturated to VSD 0.285 V
* (PMOS at ss_cold, 2.85 V) and VDS 0.45 V (NMOS)); IB (the ca's PMOS bias gate, MPB0's); NC (the ca's
* NMOS cascode bias, 1.26..1.34 V: the output pair's reference, gate only); PC (the ca's PMOS cascode
* bias, VDD - 1.2 V: gates of the folding cascodes); SO (integrator output), SI (gates of the output
* pair): the ca ties SO = SI, bench stab_servo breaks the loop there.
* Currents at tt (an operating point, input CM 1.65 V): 91 uA from VDD in all (0.30 mW). Noise: the output
* sinks, their diodes and the sources reach the input at 150 kHz; the noise row read 4.06 pA/rtHz with the
* servo against 3.99 without (first-cut bias), 4.07 with the bias raised (signoff sim
* signoff/kumselfcapcal.toml noise --corner tt, schematic .noise).
*
* ---- bias: an IB copy into the servo's NMOS diode; an NMOS copy into its PMOS diode (L = 8 um, strong
* inversion, for matching and low gm in the output sources)
* 2 fingers of the ca's bias unit: 12.9 uA
XSQP  SQN IB  VDD VDD sg13_hv_pmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
* NMOS diode, 5 fingers of 4 um / 8 um (2.6 uA a finger, gm/ID 5.7): the unit of the sense tails
XSQN  SQN SQN VSS VSS sg13_hv_nmos w=20u l=8u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
XSQN2 SQP SQN VSS VSS sg13_hv_nmos w=20u l=8u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
* PMOS diode, 4 fingers of 12 um / 8 um, 13 uA (gm/ID 4.8, VSG 1.06 V): the unit of the output sources,
* the output tail and the folding sources
XSQD  SQP SQP VDD VDD sg13_hv_pmos w=48u l=8u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
*
* ---- sense: NMOS pair on VOP, VON with a tail each and RS between the sources: linear while
* |VOP - VON| < I_S RS = 2.6 V (the CA's 2.2 V of linear output, and 1.6 V of DC on top of an amplitude
* of 1 V, without clipping; clipped, the response stays odd, so the loop still nulls the mean)
* tails 2.57 uA, one finger of XSQN each (4 um / 8 um: their mismatch times RS/2 is offset, 0.4 % is 5 mV)
XSTA  SSA SQN VSS VSS sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSTB  SSB SQN VSS VSS sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* pair, 2.57 uA at gm/ID 14 (2 x 10 um / 4 um: 80 um^2 against offset); 2/gm = 55 kOhm beside RS
XSIA  SDA VOP SSA VSS sg13_hv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XSIB  SDB VON SSB VSS sg13_hv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* RS = 1 MOhm (rppd w 0.5 um, as the CMFB sense): sets G1 with the division below
XSRS  SSA SSB VSS rppd w=0.5e-6 l=1922.8e-6 b=0
* folding: fixed sources of 6.46 uA (2 fingers of XSQD: above the 5.1 uA a side carries at full swing),
* cascodes on PC, which hold SDA, SDB near VDD - 0.5 V: the pair stays saturated with VOP at VDD, so the
* sense never turns over when the outputs rail (at power-up or beyond the servo's range). Loaded by diodes
* from VDD (a first version), the pair's drains sat at VDD - 1.05 V: with VOP above about 2.9 V its device
* turned off, both sides then went dark and the integrator held wherever it stood (by analysis).
XSFA  SDA SQP VDD VDD sg13_hv_pmos w=24u l=8u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
XSFB  SDB SQP VDD VDD sg13_hv_pmos w=24u l=8u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
* cascodes 3.9 uA, 4 x 10 um / 2 um in their own well (body on source: VSG 0.74 V, the sources' VSD 0.53 V
* at tt, 0.48 V at ss_cold)
XSCA  SKA PC  SDA SDA sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XSCB  SKB PC  SDB SDB sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* division by 16: NMOS diodes of 16 fingers of 1 um / 16 um (3.9 uA, gm/ID 6.1), one-finger copies
* (0.245 uA); A's copy sinks from SO, B's reaches SO through the PMOS mirror XSPE/XSPE1, so SO gets
* (I_A - I_B)/16 = 2 Vd/(16 (RS + 2/gm)): G1 = 120 nS per volt of VOP - VON
XSDA  SKA SKA VSS VSS sg13_hv_nmos w=16u l=16u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
XSDB  SKB SKB VSS VSS sg13_hv_nmos w=16u l=16u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
XSDA1 SOI SKA VSS VSS sg13_hv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSDB1 SPE SKB VSS VSS sg13_hv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* PMOS mirror 1:1, 2 um / 16 um at 0.245 uA (gm/ID 5.1); the copies' VDS differ (1.3 V against 2.3 V),
* which leaves about 14 mV of systematic offset at the CA output (tt), against the 0.3 V budget
XSPE  SPE SPE VDD VDD sg13_hv_pmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSPE1 SOI SPE VDD VDD sg13_hv_pmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* hold switch: SOI off the integrator while HOLD is high (calibration), so that a code step's charge on
* CFB leaves no slow tail; minimum size, about 0.1 mV of charge on XSCI at either edge
XSHN  SOI HOLDB SO VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSHP  SOI HOLD  SO VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* integrating capacitor, 12 pF (cmim 89.4 um square), SO to NC
XSCI  SO  NC  cap_cmim w=89.4e-6 l=89.4e-6
*
* ---- output: PMOS pair (SI against NC) degenerated by 2 x R2 = 2 x 20 kOhm from one tail, so that its
* tail's noise is common to both sides; G2 = 1/(2 R2 + 2/gm) = 12 uS; range +-I_T2/2 = +-13 uA (tt)
* tail 26 uA, 8 fingers of XSQD's unit (VSD 0.45 V at ss_cold)
XSGT  STG SQP VDD VDD sg13_hv_pmos w=96u l=8u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u
XSR2A STG SGA VSS rppd w=1e-6 l=76.65e-6 b=0
XSR2B STG SGB VSS rppd w=1e-6 l=76.65e-6 b=0
* pair 13 uA a side at gm/ID 8.4, 4 x 10 um / 2 um, body on the tail node; SI near NC (1.3 V) keeps the
* tail below VDD - 0.45 V at ss_cold
XSGA  SMA SI  SGA STG sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XSGB  SMB NC  SGB STG sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* NMOS diodes and their 1:1 sinks, 2 x 6 um / 8 um, 13 uA at gm/ID 4.6 (strong inversion, long L: low gm
* for noise at 150 kHz); up to 26 uA at full range, still saturated at VDS 0.45 V (the trough of XA, XB).
* SI up (VOP - VON up) -> more sink on XA: less current into XA, VOP - VON down
XSMA  SMA SMA VSS VSS sg13_hv_nmos w=12u l=8u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XSMB  SMB SMB VSS VSS sg13_hv_nmos w=12u l=8u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XSKA  XA  SMB VSS VSS sg13_hv_nmos w=12u l=8u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XSKB  XB  SMA VSS VSS sg13_hv_nmos w=12u l=8u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* fixed sources 13 uA, 4 fingers of XSQD's unit (gm/ID 4.8): saturated to VSD 0.285 V (XA, XB at 2.85 V,
* ss_cold); what they and the sinks' quiescent leave in common mode the driver's CM loop takes
XSPA  XA  SQP VDD VDD sg13_hv_pmos w=48u l=8u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
XSPB  XB  SQP VDD VDD sg13_hv_pmos w=48u l=8u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
.ends ca_servo
