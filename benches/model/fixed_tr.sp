* fixed_tr: the whole channel on transistors at fixed codes, beside the model at the same codes
* A deck body: kscc/model.py puts a title, the corner's header and the leaf cells before it, replaces
* {ROOT} by the project's root, and gives the codes in a second input file (.param sa sb ra rb).
.include {ROOT}/spice/channel.spice
.option klu
.param sa=16 sb=0 ra=0 rb=8
* bit k of a code, 0 or 1
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}

* supplies and references
* Start from zero with the supplies ramping, as benches/calib.sp: the operating point fails at ss_cold.
VDD vdd_s 0 pwl(0 0 5u {vdd})
RVDD vdd_s vdd 0.5
VDDL vddl_s 0 pwl(0 0 5u {vddl})
RVDDL vddl_s vddl 0.5
IREF vdd iref 10u
RIREF vdd iref 10Meg
VDRV vdrv_s 0 sin(1.65 1.2 150k 0 0 0)
RDRV vdrv_s vdrv 50

* the channel
X1 vdd vddl 0 iref vdrv pad_a pad_b vop von ha hb
+ lsa0 lsa1 lsa2 lsa3 lsa4 lsb0 lsb1 lsb2 lsb3 lsb4 lra0 lra1 lra2 lra3 lrb0 lrb1 lrb2 lrb3
+ lpkrst lpksel lcmpclk lhold lcmp channel

* panel: the 12 % on electrode A switched in, the touch switched off
RPA pad_a ea 1380
CPA ea 0 280p
RPB pad_b eb 1380
CPB eb 0 280p
SMA ea ma mis_a 0 benchsw
CMA ma 0 33.6p
SMB eb mb mis_b 0 benchsw
CMB mb 0 33.6p
STA ea ta touch 0 benchsw
CTA ta 0 40f
VMA mis_a 0 {vddl}
VMB mis_b 0 0
VTA touch 0 0
.model benchsw sw vt=0.6 vh=0.05 ron=5 roff=1e12

* codes at logic levels through 500 ohm, as from calib's bridges; PK_RST, PK_SEL, CMP_CLK, HOLD low
VSA0 dsa0 0 {vddl * bit(sa, 0)}
VSA1 dsa1 0 {vddl * bit(sa, 1)}
VSA2 dsa2 0 {vddl * bit(sa, 2)}
VSA3 dsa3 0 {vddl * bit(sa, 3)}
VSA4 dsa4 0 {vddl * bit(sa, 4)}
VSB0 dsb0 0 {vddl * bit(sb, 0)}
VSB1 dsb1 0 {vddl * bit(sb, 1)}
VSB2 dsb2 0 {vddl * bit(sb, 2)}
VSB3 dsb3 0 {vddl * bit(sb, 3)}
VSB4 dsb4 0 {vddl * bit(sb, 4)}
VRA0 dra0 0 {vddl * bit(ra, 0)}
VRA1 dra1 0 {vddl * bit(ra, 1)}
VRA2 dra2 0 {vddl * bit(ra, 2)}
VRA3 dra3 0 {vddl * bit(ra, 3)}
VRB0 drb0 0 {vddl * bit(rb, 0)}
VRB1 drb1 0 {vddl * bit(rb, 1)}
VRB2 drb2 0 {vddl * bit(rb, 2)}
VRB3 drb3 0 {vddl * bit(rb, 3)}
R0 dsa0 lsa0 500
R1 dsa1 lsa1 500
R2 dsa2 lsa2 500
R3 dsa3 lsa3 500
R4 dsa4 lsa4 500
R5 dsb0 lsb0 500
R6 dsb1 lsb1 500
R7 dsb2 lsb2 500
R8 dsb3 lsb3 500
R9 dsb4 lsb4 500
R10 dra0 lra0 500
R11 dra1 lra1 500
R12 dra2 lra2 500
R13 dra3 lra3 500
R14 drb0 lrb0 500
R15 drb1 lrb1 500
R16 drb2 lrb2 500
R17 drb3 lrb3 500
R18 0 lpkrst 500
R19 0 lpksel 500
R20 0 lcmpclk 500
R21 0 lhold 500

* 42 periods: the servo settles by 103 us (ss_cold; tt 88 us), 26 periods more; kscc/post.py reads the last two
.control
set num_threads=1
save v(vdrv) v(vop) v(von)
tran 100n 280u 0 100n uic
let vd = v(vop) - v(von)
wrdata fixed.dat v(vdrv) vd
.endc
.end
