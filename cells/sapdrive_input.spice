* sapdrive_input: complementary rail-to-rail input pairs with a stacked-mirror load.
* N pair MN1 (inp) / MN2 (fb) on PMOS diode loads MPL1/MPL2 (body at vss); P pair MP1 (inp) / MP2 (fb)
* with its body at its source. The N pair's load currents are copied (MPC1, MPC2) and stacked onto
* the P pair's drains, so that two NMOS diodes carry the summed currents:
*   na: A = I(MP2) + I(MN1), which grows when inp > fb;   nb: B = I(MP1) + I(MN2).
* pb is a PMOS diode carrying B/4, for the selectors' pull-up copies. The trim DAC sinks its two
* currents from na and nb (the summing nodes), so its differential current adds an input offset of
* (I_ta - I_tb) / gm_in. ibn and ibp are the tail nodes, where the boost currents add.
* Tail switches (gm_in within about 1.3:1 over the input range): near the low rail the N pair's
* source falls below vrn - VGS(MSWN), and MSWN takes the N tail (with its boost) and mirrors it into
* the P tail; near the high rail MSWP takes the P tail into the N tail. Both are off in between.
* Rest: tails 1 uA each; near a rail the active pair gets 1.7 uA (P, 1:1 switch mirror) or 1.35 uA
* (N, 1:2 switch mirror); all loads in weak inversion.
.subckt sapdrive_input vdd vss inp fb vbn vbp ibn ibp pb na nb
* N pair
XMTN ibn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad={2*0.29} as={2*0.29} pd={2*2.29} ps={2*2.29} $ N tail, 1:1 of MB1: 1 uA; weak inversion, Vdsat about 0.1 V
XMN1 xa inp ibn vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2.5 ad={40*0.29} as={40*0.29} pd={2*40.29} ps={2*40.29} $ 100 um2 for matching (sigma about 1.2 mV a pair); W/L 16 keeps VGS low under a 20 uA boost (headroom at inp 2.7 V, 3.0 V)
XMN2 xb fb ibn vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2.5 ad={40*0.29} as={40*0.29} pd={2*40.29} ps={2*40.29} $ matched half, separate instance
XMPL1 xa xa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=2 ad={40*0.29} as={40*0.29} pd={2*40.29} ps={2*40.29} $ load diode, 80 um2, W/L 20: weak inversion at 0.5 uA, VSG about 1.3 V at a 20 uA boost (headroom of MN1 at inp 2.7 V, 3.0 V)
XMPL2 xb xb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=2 ad={40*0.29} as={40*0.29} pd={2*40.29} ps={2*40.29} $ matched load
XMPC1 na xa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=2 ad={40*0.29} as={40*0.29} pd={2*40.29} ps={2*40.29} $ 1:1 copy of I(MN1) stacked onto na
XMPC2 nb xb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=2 ad={40*0.29} as={40*0.29} pd={2*40.29} ps={2*40.29} $ 1:1 copy of I(MN2) stacked onto nb
* P pair
XMTP ibp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad={4*0.29} as={4*0.29} pd={2*4.29} ps={2*4.29} $ P tail, 2:1 of MB3: 1 uA
XMP1 nb inp ibp ibp sky130_fd_pr__pfet_g5v0d10v5 W=30 L=5 ad={30*0.29} as={30*0.29} pd={2*30.29} ps={2*30.29} $ 150 um2 for matching; body at source for headroom at inp 1.65 V, 3.0 V
XMP2 na fb ibp ibp sky130_fd_pr__pfet_g5v0d10v5 W=30 L=5 ad={30*0.29} as={30*0.29} pd={2*30.29} ps={2*30.29} $ matched half
* summing diodes (the trim DAC sinks from na and nb)
XMNDA na na vss vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2.5 ad={40*0.29} as={40*0.29} pd={2*40.29} ps={2*40.29} $ carries A less the trim current; 100 um2, weak inversion; W/L 16 keeps VGS low under boost (headroom of MP2 at 3.0 V)
XMNDB nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2.5 ad={40*0.29} as={40*0.29} pd={2*40.29} ps={2*40.29} $ carries B less the trim current
XMNCB pb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2.5 ad={10*0.29} as={10*0.29} pd={2*10.29} ps={2*10.29} $ B/4 into the PMOS diode pb
XMPDB pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=5 ad={5*0.29} as={5*0.29} pd={2*5.29} ps={2*5.29} $ pull-up reference of the selectors, B/4
* tail switches and their references
XMRFN vrn vrn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ vrn about 1.0 V: W/L 0.021 at 0.1 uA, near strong inversion
XMRFNB vrn vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4.2 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ 0.1 uA (a fifth of MB3)
XMSWN sn vrn ibn vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad={4*0.29} as={4*0.29} pd={2*4.29} ps={2*4.29} $ N tail switch: takes the tail once ibn < vrn - 0.7 V (inp below about 1.1 V), leaving MTN 0.3 V
XMPSD sn sn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad={4*0.29} as={4*0.29} pd={2*4.29} ps={2*4.29} $ diode of the N-to-P tail mirror
XMPSC ibp sn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad={4*0.29} as={4*0.29} pd={2*4.29} ps={2*4.29} $ 1:1 into the P tail
XMRFP vrp vrp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ vrp about vdd - 1.2 V: W/L 0.021 at 0.1 uA
XMRFPB vrp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=10 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ 0.1 uA (1:10 of MB1)
XMSWP sp vrp ibp vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad={4*0.29} as={4*0.29} pd={2*4.29} ps={2*4.29} $ P tail switch: takes the tail once ibp > vrp + 1.0 V (inp above about vdd - 1.2 V)
XMNSD sp sp vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad={2*0.29} as={2*0.29} pd={2*2.29} ps={2*2.29} $ diode of the P-to-N tail mirror
XMNSC ibn sp vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad={1*0.29} as={1*0.29} pd={2*1.29} ps={2*1.29} $ 1:2 into the N tail: the N pair's current is paid twice (loads and their copies), so half keeps the quiescent current near 6.8 uA at inp 2.7 V
.ends sapdrive_input
