* sapdrive_trim: the 5-bit steered current DAC of the offset trim (stays a schematic).
* 31 unit currents I_u (about 7 nA, 1:14 copies of the bias diode on vbt) in groups of 1, 2, 4, 8
* and 16; each bit steers its group to trima (bit 1) or trimb (bit 0). One more unit always goes to
* trimb, so code 16 gives no differential current: I_ta - I_tb = (2 code - 32) I_u, constant total
* 32 I_u. The steering switches are the units' cascodes, so the DAC adds little capacitance to the
* summing nodes. Every unit is its own instance, so each has its own mismatch draw. t4 is the MSB.
.subckt sapdrive_trim vdd vss vbt t4 t3 t2 t1 t0 trima trimb
* bit inverters (static CMOS, no current at rest)
XIP4 t4b t4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ inverter of bit 4, minimum size
XIN4 t4b t4 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ inverter of bit 4
XIP3 t3b t3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ inverter of bit 3, minimum size
XIN3 t3b t3 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ inverter of bit 3
XIP2 t2b t2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ inverter of bit 2, minimum size
XIN2 t2b t2 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ inverter of bit 2
XIP1 t1b t1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ inverter of bit 1, minimum size
XIN1 t1b t1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ inverter of bit 1
XIP0 t0b t0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ inverter of bit 0, minimum size
XIN0 t0b t0 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ inverter of bit 0
* steering switches: minimum width, on with the full supply on the gate
XSA4 trima t4 u4 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ group 4 to trima when t4 is 1
XSB4 trimb t4b u4 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ group 4 to trimb when t4 is 0
XSA3 trima t3 u3 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ group 3 to trima when t3 is 1
XSB3 trimb t3b u3 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ group 3 to trimb when t3 is 0
XSA2 trima t2 u2 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ group 2 to trima when t2 is 1
XSB2 trimb t2b u2 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ group 2 to trimb when t2 is 0
XSA1 trima t1 u1 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ group 1 to trima when t1 is 1
XSB1 trimb t1b u1 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ group 1 to trimb when t1 is 0
XSA0 trima t0 u0 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ group 0 to trima when t0 is 1
XSB0 trimb t0b u0 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.71} ps={2*0.71} $ group 0 to trimb when t0 is 0
* unit currents: W/L 0.025 against 0.35 of the vbt diode: 7 nA each, 10 um2 apiece
XU4_1 u4 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 1 of group 4
XU4_2 u4 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 2 of group 4
XU4_3 u4 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 3 of group 4
XU4_4 u4 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 4 of group 4
XU4_5 u4 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 5 of group 4
XU4_6 u4 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 6 of group 4
XU4_7 u4 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 7 of group 4
XU4_8 u4 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 8 of group 4
XU4_9 u4 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 9 of group 4
XU4_10 u4 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 10 of group 4
XU4_11 u4 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 11 of group 4
XU4_12 u4 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 12 of group 4
XU4_13 u4 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 13 of group 4
XU4_14 u4 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 14 of group 4
XU4_15 u4 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 15 of group 4
XU4_16 u4 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 16 of group 4
XU3_1 u3 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 1 of group 3
XU3_2 u3 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 2 of group 3
XU3_3 u3 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 3 of group 3
XU3_4 u3 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 4 of group 3
XU3_5 u3 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 5 of group 3
XU3_6 u3 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 6 of group 3
XU3_7 u3 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 7 of group 3
XU3_8 u3 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 8 of group 3
XU2_1 u2 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 1 of group 2
XU2_2 u2 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 2 of group 2
XU2_3 u2 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 3 of group 2
XU2_4 u2 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 4 of group 2
XU1_1 u1 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 1 of group 1
XU1_2 u1 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 2 of group 1
XU0_1 u0 vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ unit 1 of group 0
XUC trimb vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad={0.5*0.29} as={0.5*0.29} pd={2*0.79} ps={2*0.79} $ the constant unit that centres code 16
.ends sapdrive_trim
