*===================================================================================================
* sapdrive_output: split output devices, boost replicas, power-down
*===================================================================================================
* Reasons for the sizes: the design notes, Block notes. Units of 0.42 um, m=N mult=N.
.subckt sapdrive_output vdd vss gp gn gpw gnw out ibn ibp en enb

*--- output devices --------------------------------------------------------------------------------
XMOP1   out  gp   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=220 mult=220  $ floor pull-up: 10 x MRP, I_f
XMON1   out  gn   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=100 mult=100  $ floor pull-down: 10 x MRN, I_f
XMOP2   out  gpw  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=100 mult=100  $ wide pull-up, off at rest
XMON2   out  gnw  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=100 mult=100  $ wide pull-down, off at rest

*--- boost from gpw: 2 % of MOP2 into both tails ---------------------------------------------------
XMFPP   ibp  gpw  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=2  mult=2      $ into the P tail
XMFP    fbn  gpw  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=2  mult=2      $ to the N-tail mirror
XMFDN   fbn  fbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=10    L=1     ad=2.9     as=2.9     pd=20.58  ps=20.58                  $ mirror diode
XMFCN   ibn  fbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=10    L=1     ad=2.9     as=2.9     pd=20.58  ps=20.58                  $ 1:1 into the N tail

*--- boost from gnw: 2 % of MON2 into both tails ---------------------------------------------------
XMFNN   ibn  gnw  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=2  mult=2      $ into the N tail
XMFN    fbp  gnw  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=2  mult=2      $ to the P-tail mirror
XMFDP   fbp  fbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=10    L=1     ad=2.9     as=2.9     pd=20.58  ps=20.58                  $ mirror diode
XMFCP   ibp  fbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=10    L=1     ad=2.9     as=2.9     pd=20.58  ps=20.58                  $ 1:1 into the P tail

*--- power-down: every gate to its off rail ---------------------------------------------------------
XOFP    gp   en   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42                   $ gp to vdd
XOFN    gn   enb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42                   $ gn to vss
XOFPW   gpw  en   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42                   $ gpw to vdd
XOFNW   gnw  enb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42                   $ gnw to vss

*--- wire loads: minimum-width metal1/metal2 at 0.12 fF/um -----------------------------------------
* gp, gn, gpw, gnw: in sapdrive_select; ibn, ibp: in sapdrive_input.
Cw_out  out  vss  12f    $ ~100 um: the output arrays to the pin
Cw_fbn  fbn  vss  7.2f   $ ~60 um: N-tail boost mirror
Cw_fbp  fbp  vss  7.2f   $ ~60 um: P-tail boost mirror
.ends sapdrive_output
