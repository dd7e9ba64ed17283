* residual_hier.spice   Small hierarchical core for the flattening
.subckt leaf_bias VDDA VSSA IREF FAST VBPT
XMSW vbpd FAST VBPT VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29'
XMSWP vbpd FASTB VBPT VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMIP FASTB FAST VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1
XMIN FASTB FAST VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
XMR[1] vbpd VDDA r1 vbpd sky130_fd_pr__nfet_01v8 L=16 W=0.42 nf=1
XMR[0] r1 VDDA VBPT vbpd sky130_fd_pr__nfet_01v8 L=16 W=0.42 nf=1
XCF VBPT VDDA sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=4 m=4
.ends
.subckt leaf_sw VSSA PRE P Q
XMPRE P PRE Q VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
.ends
.subckt hier_core VDDA VSSA IN Q IREF
+ PRE FAST
xbias VDDA VSSA IREF FAST vbpt leaf_bias
xpdsw VSSA PRE IN Q leaf_sw
Ctop vbpt 0 1f
.ends hier_core
