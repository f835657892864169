*===================================================================================================
* sapdrive_select: floor and wide gate drives of the output stage
*===================================================================================================
* Reasons for the sizes: the design notes, Block notes. A' and B' are the currents of na and nb as
* copied here; N drawn units are written m=N mult=N. ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
.subckt sapdrive_select vdd vss na pb vbn vbp gp gn gpw gnw

*--- floor paths: r sums A' - B'; MKP and MKN split it, I(MKP) I(MKN) = I_b^2 --------------------
XMSA    r    na   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=10    L=2.5   ad=2.9     as=2.9     pd=20.58  ps=20.58  m=5  mult=5   $ 1.25 A': 5 units of MNDA
XMSB    c    pb   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=5     L=3     ad=1.45    as=1.45    pd=10.58  ps=10.58  m=5  mult=5   $ 1.25 B': 5 units of MPDB
XMSBC   r    pbc  c    vdd  sky130_fd_pr__pfet_g5v0d10v5  W=12.5  L=0.5   ad=3.625   as=3.625   pd=25.58  ps=25.58  m=2  mult=2   $ its cascode: MSB's drains near pb's level
XMCB1   n1   n1   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.84  L=3.2   ad=0.2436  as=0.2436  pd=2.26   ps=2.26                 $ cascode bias: MPDB's current density
XMCB2   pbc  pbc  n1   vdd  sky130_fd_pr__pfet_g5v0d10v5  W=1     L=0.65  ad=0.29    as=0.29    pd=2.58   ps=2.58                 $ MSBC's current density at 42 nA
XMCBS   pbc  vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=20    ad=0.1218  as=0.1218  pd=1.42   ps=1.42                 $ 42 nA
XMKP    gp   hb   r    vss  sky130_fd_pr__nfet_g5v0d10v5  W=4     L=1     ad=1.16    as=1.16    pd=8.58   ps=8.58                 $ splitter, push side of gp
XMKN    gn   lb   r    vdd  sky130_fd_pr__pfet_g5v0d10v5  W=8     L=1     ad=2.32    as=2.32    pd=16.58  ps=16.58                $ splitter, push side of gn
XMHS    hb   vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=20    ad=0.1218  as=0.1218  pd=1.42   ps=1.42                 $ splitter bias: I_b, 27 nA
XMHN    hb   hb   mb   vss  sky130_fd_pr__nfet_g5v0d10v5  W=4     L=1     ad=1.16    as=1.16    pd=8.58   ps=8.58                 $ replica of MKP
XMHP    lb   lb   mb   vdd  sky130_fd_pr__pfet_g5v0d10v5  W=8     L=1     ad=2.32    as=2.32    pd=16.58  ps=16.58                $ replica of MKN
XMHL    lb   vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=1     L=20    ad=0.29    as=0.29    pd=2.58   ps=2.58                 $ holds lb near vss: 2 x I_b, in triode

*--- floor replicas: a fixed part and the splitter's share -----------------------------------------
XMRP    gp   gp   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=26 mult=26  $ floor replica, 1:11 of MOP1; 10.9 um2
XMFP    gp   vbn  sf   vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=10    ad=0.1218  as=0.1218  pd=1.42   ps=1.42                 $ fixed part: 39 nA, MOP1 >= I_f/2
XMFP2   sf   vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=10    ad=0.1218  as=0.1218  pd=1.42   ps=1.42                 $ its series half: L 20
XMRN    gn   gn   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=12 mult=12  $ floor replica, 1:12.5 of MON1; 5.0 um2
XMFN    gn   vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.6   L=20    ad=0.174   as=0.174   pd=1.78   ps=1.78                 $ fixed part: 38 nA, MON1 >= I_f/2

*--- wide up: MOP2 on while A' > 1.4 B' -------------------------------------------------------------
XMWUA   gpw  na   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=10    L=2.5   ad=2.9     as=2.9     pd=20.58  ps=20.58                $ A'/4
XMWUB   gpw  pb   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=7     L=3     ad=2.03    as=2.03    pd=14.58  ps=14.58                $ 1.4 B'/4: the dead zone
XMDWP   gpw  gpw  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=4  mult=4   $ wide diode, 1:8 of MOP2

*--- wide down: MON2 on while B' > 1.45 A' ----------------------------------------------------------
XMWDB   gnw  pb   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=5     L=3     ad=1.45    as=1.45    pd=10.58  ps=10.58                $ B'/4
XMWDA   gnw  na   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=14.5  L=2.5   ad=4.205   as=4.205   pd=29.58  ps=29.58                $ 1.45 A'/4: the dead zone
XMDWN   gnw  gnw  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=5  mult=5   $ wide diode, 1:8 of MON2

.ends sapdrive_select
