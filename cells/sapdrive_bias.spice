*===================================================================================================
* sapdrive_bias: bias mirror, enable switch and trim reference
*===================================================================================================
* Reasons for the sizes: the design notes, Block notes. ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
.subckt sapdrive_bias vdd vss ibias en enb vbn vbp vbt

*--- en inverter -----------------------------------------------------------------------------------
XIP   enb    en   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=1     L=0.5   ad=0.29    as=0.29    pd=2.58  ps=2.58  $ enb pull-up; static, gate loads only
XIN   enb    en   vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=1     L=0.5   ad=0.29    as=0.29    pd=2.58  ps=2.58  $ enb pull-down

*--- reference branch: 1 uA from ibias -------------------------------------------------------------
XSW   ibias  en   vbn  vss  sky130_fd_pr__nfet_g5v0d10v5  W=2     L=0.5   ad=0.58    as=0.58    pd=4.58  ps=4.58  $ enable switch; W/L 4: a few mV at 1 uA
XMB1  vbn    vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=2     L=4     ad=0.58    as=0.58    pd=4.58  ps=4.58  $ NMOS reference diode; W/L 0.5, weak inversion
XOFN  vbn    enb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ vbn to vss when off

*--- vbp branch: 0.46 uA ---------------------------------------------------------------------------
XMB2  vbp    vbn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=1.05  L=4.25  ad=0.3045  as=0.3045  pd=2.68  ps=2.68  $ half of MB1; 4.5 um2 for matching
XMB3  vbp    vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=2.25  L=4.3   ad=0.6525  as=0.6525  pd=5.08  ps=5.08  $ PMOS reference diode; W/L 0.5, 9.7 um2 for matching
XOFP  vbp    en   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ vbp to vdd when off

*--- vbt branch: 0.15 uA for the trim DAC ----------------------------------------------------------
XMB4  vbt    vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  W=1.2   L=8.5   ad=0.348   as=0.348   pd=2.98  ps=2.98  $ trim bias: 0.15 uA; 10 um2 for matching
XMB5  vbt    vbt  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=2     L=3.8   ad=0.58    as=0.58    pd=4.58  ps=4.58  $ DAC reference diode; 1:19.5 to a unit, trim step ~1.2 mV
XOFT  vbt    enb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ vbt to vss when off

.ends sapdrive_bias
