* sapdrive_select: the four gate nodes of the output stage.
* Linear pair gp/gn (the floor-held devices MOP1/MON1): each is a gain node where an NMOS copy of na
* sinks A'/4 and a PMOS copy of pb sources B'/4 (A', B': the summing diodes' currents), so the node
* takes (A' - B')/4. Its rest shunt is a diode-connected 1:40 replica of its output device (MRP, MRN)
* fed I_floor/40 = 25 nA, so at rest MOP1 and MON1 carry I_floor = 40 x 25 nA (1.5 uA at tt: the units'
* larger VDS adds to the ratio) and R_g = n U_T / 25 nA (1.6-1.7 MOhm at tt).
* The rest transconductance is G_m = 2 N gm_in / 4 = 20 gm_in.
* Wide pair gpw/gnw (MOP2/MON2): current comparators with a 3:1 ratio offset. gpw is pulled to vdd
* (MOP2 off) unless A' > 3 B'; gnw is pulled to vss unless B' > 3 A'. In weak inversion that is an
* error of about n U_T ln 3 (40-60 mV) whatever the tail current, so the wide devices slew the pin
* and let go of it before the end, while the linear pair alone settles the last tens of mV.
* (A 2:1 offset left a limit cycle at 150 pF: docs/notes.md.)
.subckt sapdrive_select vdd vss na pb vbn vbp gp gn gpw gnw
* gp: gate of MOP1
XMSPA gp na vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2.5 ad={10*0.29} as={10*0.29} pd={2*10.29} ps={2*10.29} $ sinks A'/4 (1:4 of MNDA)
XMSPB gp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=5 ad={5*0.29} as={5*0.29} pd={2*5.29} ps={2*5.29} $ sources B'/4 (1:1 of MPDB)
XMRP gp gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ rest shunt: one unit of MOP1 (40 x 0.42/1)
XMFP1 gp vbn sp vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ I_floor/40 = 25 nA: two W/L 0.025 in series, 1:40 of MB1
XMFP2 sp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ lower half of the 25 nA sink
* gn: gate of MON1
XMSNA gn na vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2.5 ad={10*0.29} as={10*0.29} pd={2*10.29} ps={2*10.29} $ sinks A'/4
XMSNB gn pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=5 ad={5*0.29} as={5*0.29} pd={2*5.29} ps={2*5.29} $ sources B'/4
XMRN gn gn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ rest shunt: one unit of MON1 (40 x 0.42/1)
XMFN1 gn vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ I_floor/40 = 25 nA (about 1:20 of MB3)
* gpw: gate of the wide pull-up MOP2, on when A' > 2 B'
XMSWPA gpw na vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2.5 ad={10*0.29} as={10*0.29} pd={2*10.29} ps={2*10.29} $ sinks A'/4
XMSWPB gpw pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad={15*0.29} as={15*0.29} pd={2*15.29} ps={2*15.29} $ sources 3 B'/4: the 3:1 offset
* gnw: gate of the wide pull-down MON2, on when B' > 2 A'
XMSWNB gnw pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=5 ad={5*0.29} as={5*0.29} pd={2*5.29} ps={2*5.29} $ sources B'/4
XMSWNA gnw na vss vss sky130_fd_pr__nfet_g5v0d10v5 W=30 L=2.5 ad={30*0.29} as={30*0.29} pd={2*30.29} ps={2*30.29} $ sinks 3 A'/4: the 3:1 offset
.ends sapdrive_select
