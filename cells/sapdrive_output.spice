*===================================================================================================
* sapdrive_output: split output devices, dynamic-current feedback from the floor gates, power-down
*===================================================================================================
* Reasons for the sizes: the design notes, Block notes. Units of 0.42 um, m=N mult=N.
* Boost (issue 13): a replica of the floor device's current, less a threshold, is copied (capped, less
* C dV/dt of the pin) into a diode whose 40 x copies feed both tails. Up: bu low = on; down: bd high.
.subckt sapdrive_output vdd vss gp gn gpw gnw out ibn ibp vbn vbp en enb

*--- output devices --------------------------------------------------------------------------------
XMOP1   out  gp   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=286 mult=286  $ floor pull-up: 11 x MRP, I_f
XMON1   out  gn   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=150 mult=150  $ floor pull-down: 12.5 x MRN, I_f
XMOP2   out  gpw  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=32 mult=32    $ wide pull-up, off at rest: 1:8 of MDWP
XMON2   out  gnw  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=40 mult=40    $ wide pull-down, off at rest: 1:8 of MDWN

*--- boost up: sense the pull-up's current ---------------------------------------------------------
XMBRP   mu   gp   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=4  mult=4      $ replica: 4 of MOP1's 286 units
XMBSU   mu   mu   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=1     L=4     ad=0.29    as=0.29    pd=2.58   ps=2.58                   $ sense diode: replica less threshold
XMBTU   mu   vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=20    ad=0.1218  as=0.1218  pd=1.42   ps=1.42                   $ threshold: 42 nA, 3 x the rest replica
XMBCU   bu   mu   lu   vss  sky130_fd_pr__nfet_g5v0d10v5  W=1     L=4     ad=0.29    as=0.29    pd=2.58   ps=2.58                   $ sense copy, 1:1
XMBLU   lu   vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=1     L=4     ad=0.29    as=0.29    pd=2.58   ps=2.58                   $ its cap: 0.45 uA
XCSU    lu   out  sky130_fd_pr__cap_mim_m3_1  W=12.25  L=12.25                                                            $ slew sense 0.3 pF: the copy off at 1.5 V/us
XMBXD   bd   mu   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=1     L=4     ad=0.29    as=0.29    pd=2.58   ps=2.58   m=2  mult=2      $ holds bd off while up is on

*--- boost up: into both tails ---------------------------------------------------------------------
XMBDU   bu   bu   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=2  mult=2      $ boost diode
XCBU    bu   vdd  sky130_fd_pr__cap_mim_m3_1  W=10  L=10                                                                  $ 0.2 pF: turn-on at the copy's rate
XMBPU   ibp  bu   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=80 mult=80    $ 40 x the diode into the P tail
XMBQU   fu   bu   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=80 mult=80    $ 40 x the diode to the N-tail mirror
XMBFU   fu   fu   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=4     L=1     ad=1.16    as=1.16    pd=8.58   ps=8.58                   $ mirror diode
XMBGU   ibn  fu   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=4     L=1     ad=1.16    as=1.16    pd=8.58   ps=8.58                   $ 1:1 into the N tail

*--- boost down: sense the pull-down's current -----------------------------------------------------
XMBRN   md   gn   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=2  mult=2      $ replica: 2 of MON1's 150 units
XMBSD   md   md   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=2     L=4     ad=0.58    as=0.58    pd=4.58   ps=4.58                   $ sense diode: replica less threshold
XMBTD   md   vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.6   L=20    ad=0.174   as=0.174   pd=1.78   ps=1.78                   $ threshold: 38 nA, 3 x the rest replica
XMBCD   bd   md   ld   vdd  sky130_fd_pr__pfet_g5v0d10v5  W=2     L=4     ad=0.58    as=0.58    pd=4.58   ps=4.58                   $ sense copy, 1:1
XMBLD   ld   vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=2.25  L=4.3   ad=0.6525  as=0.6525  pd=5.08   ps=5.08                   $ its cap: 0.45 uA, as MB3
XCSD    ld   out  sky130_fd_pr__cap_mim_m3_1  W=10  L=10                                                                  $ slew sense 0.2 pF: C dV/dt off the copy
XMBXU   bu   md   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=2     L=4     ad=0.58    as=0.58    pd=4.58   ps=4.58   m=2  mult=2      $ holds bu off while down is on

*--- boost down: into both tails -------------------------------------------------------------------
XMBDD   bd   bd   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=2  mult=2      $ boost diode
XCBD    bd   vss  sky130_fd_pr__cap_mim_m3_1  W=10  L=10                                                                  $ 0.2 pF: turn-on at the copy's rate
XMBND   ibn  bd   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=80 mult=80    $ 40 x the diode into the N tail
XMBOD   fd   bd   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=80 mult=80    $ 40 x the diode to the P-tail mirror
XMBFD   fd   fd   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=4     L=1     ad=1.16    as=1.16    pd=8.58   ps=8.58                   $ mirror diode
XMBGD   ibp  fd   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=4     L=1     ad=1.16    as=1.16    pd=8.58   ps=8.58                   $ 1:1 into the P tail

*--- power-down: every gate to its off rail ---------------------------------------------------------
XOFP    gp   en   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42                   $ gp to vdd
XOFN    gn   enb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42                   $ gn to vss
XOFPW   gpw  en   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42                   $ gpw to vdd
XOFNW   gnw  enb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42                   $ gnw to vss
XOFBU   bu   en   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42                   $ bu to vdd
XOFBD   bd   enb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42                   $ bd to vss

.ends sapdrive_output
