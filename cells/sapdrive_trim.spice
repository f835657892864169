*===================================================================================================
* sapdrive_trim: 5-bit steered current DAC of the offset trim
*===================================================================================================
* Reasons for the sizes: the design notes, Block notes. ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
.subckt sapdrive_trim vdd vss vbt t4 t3 t2 t1 t0 trima trimb

*--- bit inverters: static CMOS, no current at rest ------------------------------------------------
XIP4    t4b    t4   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ bit 4 inverter, pull-up; minimum size
XIN4    t4b    t4   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ bit 4 inverter, pull-down
XIP3    t3b    t3   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ bit 3 inverter, pull-up; minimum size
XIN3    t3b    t3   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ bit 3 inverter, pull-down
XIP2    t2b    t2   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ bit 2 inverter, pull-up; minimum size
XIN2    t2b    t2   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ bit 2 inverter, pull-down
XIP1    t1b    t1   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ bit 1 inverter, pull-up; minimum size
XIN1    t1b    t1   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ bit 1 inverter, pull-down
XIP0    t0b    t0   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ bit 0 inverter, pull-up; minimum size
XIN0    t0b    t0   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ bit 0 inverter, pull-down

*--- steering switches: the units' cascodes, full supply on the gate -------------------------------
XSA4    trima  t4   u4   vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ group 4 to trima when t4 is 1
XSB4    trimb  t4b  u4   vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ group 4 to trimb when t4 is 0
XSA3    trima  t3   u3   vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ group 3 to trima when t3 is 1
XSB3    trimb  t3b  u3   vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ group 3 to trimb when t3 is 0
XSA2    trima  t2   u2   vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ group 2 to trima when t2 is 1
XSB2    trimb  t2b  u2   vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ group 2 to trimb when t2 is 0
XSA1    trima  t1   u1   vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ group 1 to trima when t1 is 1
XSB1    trimb  t1b  u1   vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ group 1 to trimb when t1 is 0
XSA0    trima  t0   u0   vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ group 0 to trima when t0 is 1
XSB0    trimb  t0b  u0   vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ group 0 to trimb when t0 is 0

*--- unit currents: W/L 0.025 against MB5's 0.53, 10 um2 each --------------------------------------
XU4_1   u4     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 4, unit 1
XU4_2   u4     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 4, unit 2
XU4_3   u4     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 4, unit 3
XU4_4   u4     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 4, unit 4
XU4_5   u4     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 4, unit 5
XU4_6   u4     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 4, unit 6
XU4_7   u4     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 4, unit 7
XU4_8   u4     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 4, unit 8
XU4_9   u4     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 4, unit 9
XU4_10  u4     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 4, unit 10
XU4_11  u4     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 4, unit 11
XU4_12  u4     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 4, unit 12
XU4_13  u4     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 4, unit 13
XU4_14  u4     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 4, unit 14
XU4_15  u4     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 4, unit 15
XU4_16  u4     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 4, unit 16
XU3_1   u3     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 3, unit 1
XU3_2   u3     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 3, unit 2
XU3_3   u3     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 3, unit 3
XU3_4   u3     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 3, unit 4
XU3_5   u3     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 3, unit 5
XU3_6   u3     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 3, unit 6
XU3_7   u3     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 3, unit 7
XU3_8   u3     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 3, unit 8
XU2_1   u2     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 2, unit 1
XU2_2   u2     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 2, unit 2
XU2_3   u2     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 2, unit 3
XU2_4   u2     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 2, unit 4
XU1_1   u1     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 1, unit 1
XU1_2   u1     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 1, unit 2
XU0_1   u0     vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ group 0, unit 1
XUC     trimb  vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20   ad=0.145   as=0.145   pd=1.58  ps=1.58  $ constant unit to trimb: centres code 16

.ends sapdrive_trim
