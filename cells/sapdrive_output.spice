*===================================================================================================
* sapdrive_output: split output devices, boost replicas, power-down
*===================================================================================================
* Reasons for the sizes: the design notes, Block notes. Units of 0.42 um, m=N mult=N.
.subckt sapdrive_output vdd vss gp gn gpw gnw out ibn ibp en enb

*--- output devices --------------------------------------------------------------------------------
XMOP1   out  gp   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=286 mult=286  $ floor pull-up: 13 x MRP, I_f
XMON1   out  gn   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=150 mult=150  $ floor pull-down: 15 x MRN, I_f
XMOP2   out  gpw  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=32 mult=32    $ wide pull-up, off at rest: 1:8 of MDWP
XMON2   out  gnw  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=40 mult=40    $ wide pull-down, off at rest: 1:8 of MDWN

*--- boost from gpw: 2.25 x MDWP's current into both tails -----------------------------------------
XMFPP   ibp  gpw  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=9  mult=9      $ into the P tail
XMFP    fbn  gpw  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=9  mult=9      $ to the N-tail mirror
XMFDN   fbn  fbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=40    L=1     ad=11.6    as=11.6    pd=80.58  ps=80.58                  $ mirror diode
XMFCN   ibn  fbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=40    L=1     ad=11.6    as=11.6    pd=80.58  ps=80.58                  $ 1:1 into the N tail

*--- boost from gnw: 1.6 x MDWN's current into both tails ------------------------------------------
XMFNN   ibn  gnw  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=8  mult=8      $ into the N tail
XMFN    fbp  gnw  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=8  mult=8      $ to the P-tail mirror
XMFDP   fbp  fbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=40    L=1     ad=11.6    as=11.6    pd=80.58  ps=80.58                  $ mirror diode
XMFCP   ibp  fbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=40    L=1     ad=11.6    as=11.6    pd=80.58  ps=80.58                  $ 1:1 into the P tail

*--- power-down: every gate to its off rail ---------------------------------------------------------
XOFP    gp   en   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42                   $ gp to vdd
XOFN    gn   enb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42                   $ gn to vss
XOFPW   gpw  en   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42                   $ gpw to vdd
XOFNW   gnw  enb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42                   $ gnw to vss

.ends sapdrive_output
