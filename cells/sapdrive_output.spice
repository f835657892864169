* sapdrive_output: the class-AB common-source output stage and the boost replicas.
* Split output devices, both pairs draining to the pin (the dual output stage of the
* dynamic-current-feedback paper is the precedent; here without its series resistor):
*   MOP1/MON1, floor-held at I_floor = 1 uA by the select block's shunts: the linear rest loop;
*   MOP2/MON2, off at rest, swung rail to rail by the wide comparators: they slew the pin.
* The wide devices give about 1 mA (MOP2) and 0.5 mA (MON2) at tt: enough to slew 2.4 V into 1 nF in
* a few us, and small, so that their gates (about 20 fF) let go within tens of ns and the pin runs
* past the comparators' dead zone (3:1, about 50 mV) by less than the dead zone at 150 pF; otherwise
* the two wide devices take turns in a limit cycle (docs/notes.md).
* Dynamic-current feedback: replicas of the wide devices feed both tails, so that whichever pair is
* active gets the boost: MFP (gate gpw) sources straight into the P tail and, through the NMOS
* mirror MFDN/MFCN, sinks from the N tail; MFN (gate gnw) the other way round. At rest the wide
* devices are off, and so is the boost.
* en low: every gate to its off rail, so the pin is high-impedance.
.subckt sapdrive_output vdd vss gp gn gpw gnw out ibn ibp en enb
XMOP1 out gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 m=40 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ floor-held pull-up: 40 units equal to the shunt MRP, since narrow-width effects make a wider device no replica; L 1 for output resistance (DC loop gain)
XMON1 out gn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 m=40 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ floor-held pull-down: 40 units equal to the shunt MRN
XMOP2 out gpw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=3 L=0.5 ad={3*0.29} as={3*0.29} pd={2*3.29} ps={2*3.29} $ wide pull-up: W/L 6, about 1 mA at VSG 3.3 V, tt
XMON2 out gnw vss vss sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 ad={3*0.29} as={3*0.29} pd={2*3.29} ps={2*3.29} $ wide pull-down: W/L 6, about 0.45 mA at VGS 3.3 V (the 5 V NMOS gives about 0.15 mA a um here)
* boost from the wide pull-up gate
XMFP fbn gpw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ 1:7 replica of MOP2
XMFDN fbn fbn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 ad={20*0.29} as={20*0.29} pd={2*20.29} ps={2*20.29} $ diode of the boost mirror, wide for a low Vdsat at tens of uA
XMFCN ibn fbn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 ad={10*0.29} as={10*0.29} pd={2*10.29} ps={2*10.29} $ 1:2 into the N tail; W/L 10: Vdsat about 0.2 V at 20 uA
XMFPP ibp gpw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ about 1:14 of MOP2 straight into the P tail
* boost from the wide pull-down gate
XMFN fbp gnw vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ about 1:20 replica of MON2 (longer L)
XMFDP fbp fbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad={20*0.29} as={20*0.29} pd={2*20.29} ps={2*20.29} $ diode of the boost mirror, wide for a low Vdsat
XMFCP ibp fbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 ad={10*0.29} as={10*0.29} pd={2*10.29} ps={2*10.29} $ 1:2 into the P tail; W/L 10: Vdsat about 0.3 V at 20 uA
XMFNN ibn gnw vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=3 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ about 1:40 of MON2 straight out of the N tail
* power-down: gates to their off rails
XOFP gp en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ gp to vdd when en is low
XOFN gn enb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ gn to vss when en is low
XOFPW gpw en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ gpw to vdd when en is low
XOFNW gnw enb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ gnw to vss when en is low
.ends sapdrive_output
