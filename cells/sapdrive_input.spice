*===================================================================================================
* sapdrive_input: complementary input pairs, stacked-mirror load, tail switches
*===================================================================================================
* Reasons for the sizes: the design notes, Block notes. ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
.subckt sapdrive_input vdd vss inp fb vbn vbp ibn ibp pb na nb xa xb

*--- N pair, its loads and their copies ------------------------------------------------------------
XMTN    ibn  vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=1.5   L=4     ad=0.435   as=0.435   pd=3.58   ps=3.58   $ N tail, 3:4 of MB1: 0.73 uA; Vdsat about 0.1 V
XMN1    xa   inp  ibn  vss  sky130_fd_pr__nfet_g5v0d10v5  W=40    L=2.5   ad=11.6    as=11.6    pd=80.58  ps=80.58  $ N pair, inp side; 100 um2, W/L 16 for boost headroom
XMN2    xb   fb   ibn  vss  sky130_fd_pr__nfet_g5v0d10v5  W=40    L=2.5   ad=11.6    as=11.6    pd=80.58  ps=80.58  $ N pair, fb side; matched half
XMPL1   xa   xa   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=10    L=2     ad=2.9     as=2.9     pd=20.58  ps=20.58  m=4  mult=4  $ load diode; 80 um2, W/L 20 for boost headroom
XMPL2   xb   xb   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=10    L=2     ad=2.9     as=2.9     pd=20.58  ps=20.58  m=4  mult=4  $ matched load
XMPC1   na   xa   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=10    L=2     ad=2.9     as=2.9     pd=20.58  ps=20.58  m=4  mult=4  $ 1:1 copy of I(MN1) onto na
XMPC2   nb   xb   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=10    L=2     ad=2.9     as=2.9     pd=20.58  ps=20.58  m=4  mult=4  $ 1:1 copy of I(MN2) onto nb
XMKA    xa   vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=20    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=2  mult=2  $ keep-alive sink, 84 nA: xa never cuts off; with 16 I_u, MPL1's rest
XMKB    xb   vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=20    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   m=2  mult=2  $ keep-alive sink of xb, matched to XMKA

*--- P pair ----------------------------------------------------------------------------------------
XMTP    ibp  vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=4     L=4     ad=1.16    as=1.16    pd=8.58   ps=8.58   $ P tail, 2:1 of MB3: 0.74 uA
XMP1    nb   inp  ibp  ibp  sky130_fd_pr__pfet_g5v0d10v5  W=7.5   L=5     ad=2.175   as=2.175   pd=15.58  ps=15.58  m=4  mult=4  $ P pair, inp side; 150 um2, body at source
XMP2    na   fb   ibp  ibp  sky130_fd_pr__pfet_g5v0d10v5  W=7.5   L=5     ad=2.175   as=2.175   pd=15.58  ps=15.58  m=4  mult=4  $ P pair, fb side; matched half

*--- summing diodes (the trim DAC sinks from the loads xa and xb) ----------------------------------
XMNDA   na   na   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=10    L=2.5   ad=2.9     as=2.9     pd=20.58  ps=20.58  m=4  mult=4  $ summing diode A; 100 um2, W/L 16 for headroom
XMNDB   nb   nb   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=10    L=2.5   ad=2.9     as=2.9     pd=20.58  ps=20.58  m=4  mult=4  $ summing diode B
XMNCB   pb   nb   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=10    L=2.5   ad=2.9     as=2.9     pd=20.58  ps=20.58  $ B/4 into pb
XMPDB   pb   pb   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=5     L=3     ad=1.45    as=1.45    pd=10.58  ps=10.58  $ pull-up reference of the selectors, B/4

*--- N tail switch: near the low rail the N tail goes to the P tail --------------------------------
XMRFN   vrn  vrn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=20    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ vrn reference diode; W/L 0.021: 1.19 V
XMRFNB  vrn  vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=1.2   L=8.5   ad=0.348   as=0.348   pd=2.98   ps=2.98   $ vrn bias, as MB4: 0.15 uA
XMSWN   sn   vrn  ibn  vss  sky130_fd_pr__nfet_g5v0d10v5  W=4     L=1     ad=1.16    as=1.16    pd=8.58   ps=8.58   $ N tail switch; on once ibn < vrn - VGS
XMPSD   sn   sn   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=4     L=4     ad=1.16    as=1.16    pd=8.58   ps=8.58   $ diode of the N-to-P tail mirror
XMPSC   ibp  sn   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=4     L=4     ad=1.16    as=1.16    pd=8.58   ps=8.58   $ 1:1 into the P tail

*--- P tail switch: near the high rail the P tail goes to the N tail -------------------------------
XMRFP   vrp  vrp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=20    ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ vrp reference diode; W/L 0.021: vdd - 1.46 V
XMRFPB  vrp  vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.5   L=10    ad=0.145   as=0.145   pd=1.58   ps=1.58   $ vrp bias, 1:10 of MB1: 0.1 uA
XMSWP   sp   vrp  ibp  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=4     L=1     ad=1.16    as=1.16    pd=8.58   ps=8.58   $ P tail switch; on once ibp > vrp + VSG
XMNSD   sp   sp   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=2     L=4     ad=0.58    as=0.58    pd=4.58   ps=4.58   $ diode of the P-to-N tail mirror
XMNSC   ibn  sp   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=1.05  L=4.25  ad=0.3045  as=0.3045  pd=2.68   ps=2.68   $ 1:2 into the N tail; holds Iq at 2.7 V; 4.5 um2

.ends sapdrive_input
