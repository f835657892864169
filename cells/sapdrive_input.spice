* sapdrive_input: complementary rail-to-rail input pairs with a stacked-mirror load.
* N pair MN1 (inp) / MN2 (fb) on PMOS diode loads MPL1/MPL2 (body at vss); P pair MP1 (inp) / MP2 (fb)
* with its body at its source. The N pair's load currents are copied (MPC1, MPC2) and stacked onto
* the P pair's drains, so that two NMOS diodes carry the summed currents:
*   na: A = I(MP2) + I(MN1), which grows when inp > fb;   nb: B = I(MP1) + I(MN2).
* pb is a PMOS diode carrying B/4, for the selectors' pull-up copies. The trim DAC sinks its two
* currents from na and nb (the summing nodes), so its differential current adds an input offset of
* (I_ta - I_tb) / gm_in. ibn and ibp are the tail nodes, where the boost currents add.
* Rest: tails 1 uA each; both pairs on near mid-supply; all loads in weak inversion.
.subckt sapdrive_input vdd vss inp fb vbn vbp ibn ibp pb na nb
* N pair
XMTN ibn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad={2*0.29} as={2*0.29} pd={2*2.29} ps={2*2.29} $ N tail, 1:1 of MB1: 1 uA; weak inversion, Vdsat about 0.1 V
XMN1 xa inp ibn vss sky130_fd_pr__nfet_g5v0d10v5 W=20 L=5 ad={20*0.29} as={20*0.29} pd={2*20.29} ps={2*20.29} $ 100 um2 for matching (sigma about 1.2 mV a pair)
XMN2 xb fb ibn vss sky130_fd_pr__nfet_g5v0d10v5 W=20 L=5 ad={20*0.29} as={20*0.29} pd={2*20.29} ps={2*20.29} $ matched half, separate instance
XMPL1 xa xa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 ad={20*0.29} as={20*0.29} pd={2*20.29} ps={2*20.29} $ load diode, W/L 5: weak inversion at 0.5 uA, VSG about 1.5 V at a 20 uA boost (headroom of MN1 at inp 2.7 V)
XMPL2 xb xb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 ad={20*0.29} as={20*0.29} pd={2*20.29} ps={2*20.29} $ matched load
XMPC1 na xa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 ad={20*0.29} as={20*0.29} pd={2*20.29} ps={2*20.29} $ 1:1 copy of I(MN1) stacked onto na
XMPC2 nb xb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 ad={20*0.29} as={20*0.29} pd={2*20.29} ps={2*20.29} $ 1:1 copy of I(MN2) stacked onto nb
* P pair
XMTP ibp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad={4*0.29} as={4*0.29} pd={2*4.29} ps={2*4.29} $ P tail, 2:1 of MB3: 1 uA
XMP1 nb inp ibp ibp sky130_fd_pr__pfet_g5v0d10v5 W=30 L=5 ad={30*0.29} as={30*0.29} pd={2*30.29} ps={2*30.29} $ 150 um2 for matching; body at source for headroom at inp 1.65 V, 3.0 V
XMP2 na fb ibp ibp sky130_fd_pr__pfet_g5v0d10v5 W=30 L=5 ad={30*0.29} as={30*0.29} pd={2*30.29} ps={2*30.29} $ matched half
* summing diodes (the trim DAC sinks from na and nb)
XMNDA na na vss vss sky130_fd_pr__nfet_g5v0d10v5 W=20 L=5 ad={20*0.29} as={20*0.29} pd={2*20.29} ps={2*20.29} $ carries A less the trim current; 100 um2, weak inversion
XMNDB nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=20 L=5 ad={20*0.29} as={20*0.29} pd={2*20.29} ps={2*20.29} $ carries B less the trim current
XMNCB pb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 ad={5*0.29} as={5*0.29} pd={2*5.29} ps={2*5.29} $ B/4 into the PMOS diode pb
XMPDB pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=5 ad={5*0.29} as={5*0.29} pd={2*5.29} ps={2*5.29} $ pull-up reference of the selectors, B/4
.ends sapdrive_input
