* sapdrive_bias: the static bias mirror of sapdrive.
* 1 uA comes in at ibias (the bench's source) through an enable switch into the NMOS diode MB1 (vbn).
* vbp: a second branch of 0.5 uA into the PMOS diode MB3. vbt: 0.1 uA into the NMOS diode MB5, whose
* 1:14 copies are the trim DAC's unit currents (7 nA). en low: the switch opens, vbn and vbt go to vss, vbp to vdd.
* Lengths of the mirror devices are long (4 um and up) so that their ratios hold in weak inversion.
.subckt sapdrive_bias vdd vss ibias en enb vbn vbp vbt
* en inverter, minimum 5 V devices: static, no current at rest
XIP enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad={1*0.29} as={1*0.29} pd={2*1.29} ps={2*1.29} $ enb driver, only gate loads
XIN enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad={1*0.29} as={1*0.29} pd={2*1.29} ps={2*1.29} $ enb driver
* reference branch
XSW ibias en vbn vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad={2*0.29} as={2*0.29} pd={2*2.29} ps={2*2.29} $ enable switch: W/L 4 drops a few mV at 1 uA
XMB1 vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad={2*0.29} as={2*0.29} pd={2*2.29} ps={2*2.29} $ reference diode, W/L 0.5 at 1 uA: weak inversion, the unit of every NMOS mirror
XOFN vbn enb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ holds vbn at vss when powered down
* vbp branch: 0.5 uA
XMB2 vbp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad={1*0.29} as={1*0.29} pd={2*1.29} ps={2*1.29} $ half of MB1: 0.5 uA
XMB3 vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad={2*0.29} as={2*0.29} pd={2*2.29} ps={2*2.29} $ PMOS reference diode, W/L 0.5 at 0.5 uA
XOFP vbp en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ holds vbp at vdd when powered down
* vbt branch: 0.1 uA for the trim DAC
XMB4 vbt vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4.2 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ W/L 0.1, a fifth of MB3: 0.1 uA
XMB5 vbt vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1.4 L=4 ad={1.4*0.29} as={1.4*0.29} pd={2*1.69} ps={2*1.69} $ W/L 0.35 at 0.1 uA; a DAC unit (W/L 0.025) takes 7 nA: a step of about 1.2 mV and a range of about +-19 mV, which the 100-sample spread needs (docs/notes.md)
XOFT vbt enb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ holds vbt at vss when powered down
.ends sapdrive_bias
