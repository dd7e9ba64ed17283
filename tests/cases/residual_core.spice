* residual_core.spice   Small core for the gate and coupling rewrites
.subckt pertif_bias VDDA VSSA PRE vbpd VBPT
X0 VBPT PRE vbpd VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends pertif_bias
.subckt pertif_core VDDA VSSA IN Q IREF PRE
+ VBP VBPC
X3 IN PRE Q VSSA sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X7 vbpt PRE xbias_vbpd VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X9 xbias_nb pre IREF VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X12 xbias_pb PRE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
X15 Q IN VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=4
Cw1 IN PRE 9.7e-17
Cw2 vbpt xbias_pb 1.16e-14
Cw3 IREF xbias_nb 9.1e-15
.ends pertif_core
