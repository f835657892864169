*===================================================================================================
* sapdrive_select: floor and wide gate drives of the output stage
*===================================================================================================
* Reasons for the sizes: the design notes, Block notes. A' and B' are the currents of na and nb as
* copied here; N drawn units are written m=N mult=N. ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
.subckt sapdrive_select vdd vss na pb vbn vbp gp gn gpw gnw

*--- floor path gp: I(MRP) = 50 nA + max(0, 50 nA + (A' - B')/2) -----------------------------------
XMSPA   rp   na   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=10    L=2.5   ad=2.9     as=2.9     pd=20.58  ps=20.58  m=2  mult=2   $ A'/2: 2 units of MNDA
XMSPB   rp   pb   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=5     L=3     ad=1.45    as=1.45    pd=10.58  ps=10.58  m=2  mult=2   $ B'/2: 2 units of MPDB
XMFP2   rp   vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20    ad=0.145   as=0.145   pd=1.58   ps=1.58                 $ rectifier idle: 50 nA
XMKP    gp   vbp  rp   vss  sky130_fd_pr__nfet_g5v0d10v5  W=10    L=1     ad=2.9     as=2.9     pd=20.58  ps=20.58                $ rectifier cascode
XMRP    gp   gp   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=22 mult=22  $ floor replica, 1:10 of MOP1; 9.2 um2
XMFP    gp   vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=20    ad=0.145   as=0.145   pd=1.58   ps=1.58                 $ fixed half: 50 nA, MOP1 >= I_f/2

*--- floor path gn: I(MRN) = 47 nA + max(0, 47 nA + (B' - A')/2) -----------------------------------
XMSNA   rn   na   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=10    L=2.5   ad=2.9     as=2.9     pd=20.58  ps=20.58  m=2  mult=2   $ A'/2
XMSNB   rn   pb   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=5     L=3     ad=1.45    as=1.45    pd=10.58  ps=10.58  m=2  mult=2   $ B'/2
XMFN2   rn   vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.84  L=20    ad=0.2436  as=0.2436  pd=2.26   ps=2.26                 $ rectifier idle: 47 nA
XMKN    gn   vbn  rn   vdd  sky130_fd_pr__pfet_g5v0d10v5  W=20    L=1     ad=5.8     as=5.8     pd=40.58  ps=40.58                $ rectifier cascode
XMRN    gn   gn   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=10 mult=10  $ floor replica, 1:10 of MON1; 4.2 um2
XMFN    gn   vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.84  L=20    ad=0.2436  as=0.2436  pd=2.26   ps=2.26                 $ fixed half: 47 nA, MON1 >= I_f/2

*--- wide up: MOP2 on while A' > 1.5 B' -------------------------------------------------------------
XMWUA   gpw  na   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=10    L=2.5   ad=2.9     as=2.9     pd=20.58  ps=20.58                $ A'/4
XMWUB   gpw  pb   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=7.5   L=3     ad=2.175   as=2.175   pd=15.58  ps=15.58                $ 1.5 B'/4: the dead zone
XMDWP   gpw  gpw  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42                 $ wide diode, 1:100 of MOP2

*--- wide down: MON2 on while B' > 1.5 A' -----------------------------------------------------------
XMWDB   gnw  pb   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=5     L=3     ad=1.45    as=1.45    pd=10.58  ps=10.58                $ B'/4
XMWDA   gnw  na   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=15    L=2.5   ad=4.35    as=4.35    pd=30.58  ps=30.58                $ 1.5 A'/4: the dead zone
XMDWN   gnw  gnw  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42                 $ wide diode, 1:100 of MON2

*--- wire loads: minimum-width metal1/metal2 at 0.12 fF/um -----------------------------------------
* Each net's whole route, loaded in the block that drives it; na and pb: in sapdrive_input.
Cw_rp   rp   vss  3.6f   $ ~30 um: rectifier node gp
Cw_rn   rn   vss  3.6f   $ ~30 um: rectifier node gn
Cw_gp   gp   vss  18f    $ ~150 um: to the MOP1 array and the off switch
Cw_gn   gn   vss  14.4f  $ ~120 um: to the MON1 array and the off switch
Cw_gpw  gpw  vss  14.4f  $ ~120 um: to the MOP2 array and its boost replicas
Cw_gnw  gnw  vss  14.4f  $ ~120 um: to the MON2 array and its boost replicas
.ends sapdrive_select
