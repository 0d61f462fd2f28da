thd: ICMFB driver distortion at 2.4 Vpp into full load at full code
* What it measures: the waveforms of both driver outputs XA, XB and of the charge amplifier outputs
*   VOP, VON over the last 8 whole drive periods, after 24 periods of settling from power-up. The post script
*   (python3 -m kscc.post thd) reads thd.dat and prints thd_dbc for XA and XB (harmonics 2..9 over whole
*   periods; locked rows driver_thd, max -36 dBc at every corner, driver_thd_stretch -46 dBc, and
*   driver_thd_mismatch over 5 fixed-seed samples) and the CA differential peak as a guard (R1: <= 1 V).
*   This deck prints no figure itself.
* Full load at full code (review finding R1): output A at s_a = 31 into the panel that code 31 balances,
*   280 pF x 111/80 = 388.5 pF behind 995 ohm; output B at s_b = 0 into 280 pF behind 1380 ohm; both
*   ladders (pir) at code 0; ca as the load with its feedback tied as in the channel (FA = VON, FB = VOP,
*   CMO = CMI); bias from a 10 uA IREF with 10 MOhm in parallel feeds drv_ota's and ca's IB.
* Drive: VDRV = 1.65 V + 1.2 V sin(2 pi 150 kHz t) through 50 ohm, from t = 0. Start: from zero with the
*   supply ramped up in 5 us (uic), as the calib and power benches start (review finding R29): started
*   from an operating point instead, the nominal run at tt fell to ngspice's transient fallback (a 10 us
*   transient of its own) once the ca's bias rose by 15 %. 32 periods (213.333 us); the data kept start
*   at 24 periods (160 us), linearized at 20 ns, so thd.dat holds exactly the last 8 whole periods
*   (2667 points a column pair). The run is that long for the ca's DC servo: it takes the driver's
*   differential DC (up to 4 uA over mismatch, 1.6 V at the CA output without it) from power-up with a
*   time constant of 20..27 us at the corners (benches/stab_servo.sp: 1.6 V to 20 mV in 75..103 us), and
*   the 2.4 Vpp drive moves the class-AB units' DC (it rectifies), which the servo takes only in the
*   transient; 160 us are 6 of its time constants.
* Corner parameters: {vdd} (supply, through 1 ohm).

* supply and reference
VSUP vsup 0 PWL(0 0 5u {vdd})
RSUP vsup VDD 1
IREF VDD iref 10u
RREF VDD iref 10Meg
XBIAS VDD 0 iref ibdrv ibca ibmd VCM bias

* drive
VDRVS vdrvs 0 dc 1.65 sin(1.65 1.2 150k 0 0 0)
RDRV vdrvs vdrv 50

* the ICMFB driver: output A at code 31, output B at code 0 (3.3 V levels through 1 kOhm)
XOTA VDD 0 vdrv XA XB PG NG ibdrv drv_ota
XOUT VDD 0 PG NG XA XB son son son son son soff soff soff soff soff soff soff soff soff soff son son son son son
+ drv_out
RON VDD son 1k
ROFF soff 0 1k

* ladders at code 0 (every bypass on)
XPIRA VDD 0 XA PADA 0 0 0 0 VDD VDD VDD VDD pir
XPIRB VDD 0 XB PADB 0 0 0 0 VDD VDD VDD VDD pir
* panels: A is the one code 31 balances, B the nominal one
RPA PADA ELA 995
CPA ELA 0 388.5p
RPB PADB ELB 1380
CPB ELB 0 280p

* charge amplifier, feedback tied as in the channel
XCA VDD 0 XA XB VOP VON VCM ibca VON VOP CMO CMO 0 VDD ca

.control
set num_threads=1
option reltol=1e-4 method=gear
save XA XB VOP VON
tran 20n 213.3333u 160u 20n uic
linearize XA XB VOP VON
wrdata thd.dat v(XA) v(XB) v(VOP) v(VON)
echo "thd: wrote the last 8 drive periods to thd.dat"
.endc
.end
