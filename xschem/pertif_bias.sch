v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pertif_bias.sch  wide-swing cascode bias lines from IREF} -400 -560 0 0 0.4 0.4 {}
T {IREF is also the VBN line: the input diode's gate node} -400 -520 0 0 0.2 0.2 {}
C {devices/iopin.sym} -380 -480 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -380 -460 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} -380 -440 0 0 {name=p3 lab=IREF}
C {devices/iopin.sym} -380 -420 0 0 {name=p4 lab=PD}
C {devices/iopin.sym} -380 -400 0 0 {name=p5 lab=PDB}
C {devices/iopin.sym} -380 -380 0 0 {name=p6 lab=VBNC}
C {devices/iopin.sym} -380 -360 0 0 {name=p7 lab=VBP}
C {devices/iopin.sym} -380 -340 0 0 {name=p8 lab=VBPC}
T {input branch} -20 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MNC1
W=0.5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l2 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {cascode, W/L 0.5 per unit; it only has to saturate} 90 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MN1
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l5 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l6 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l7 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {NMOS unit, 100 nA, 0.42/4; same unit as the gbias sink} 90 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MST
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 90 0 1 {name=l10 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} -20 60 0 0 {name=l11 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 60 0 1 {name=l12 sig_type=std_logic lab=VSSA}
T {start-up: lifts VBNC while IREF stands high; off once VBNC is above VBN} 90 40 0 0 0.2 0.2 {}
T {VBNC branch} 480 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MP4
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l13 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l14 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l15 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {PMOS unit, 100 nA, 0.42/4; the DAC's unit} 590 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -80 0 0 {name=MPC4
W=0.5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -110 0 1 {name=l17 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l18 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l19 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {cascode} 590 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=MDN[3:0]
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 30 0 1 {name=l21 sig_type=std_logic lab=VBNC,dn1,dn2,dn3}
C {devices/lab_pin.sym} 520 90 0 1 {name=l22 sig_type=std_logic lab=dn1,dn2,dn3,VSSA}
C {devices/lab_pin.sym} 480 60 0 0 {name=l23 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 520 60 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {four units in series: VBNC one VGS plus about 0.14 V, so MN1 to MN3 keep 0.14 V (4 UT) at tt} 590 40 0 0 0.2 0.2 {}
T {VBP branch} 980 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MP2[2:0]
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l25 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l26 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l27 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {PMOS diode, three units: 300 nA slews the DAC's 3 pF gate line in about 10 us} 1090 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -80 0 0 {name=MPC2
W=1.5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -110 0 1 {name=l29 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l30 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 980 -80 0 0 {name=l31 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l32 sig_type=std_logic lab=VDDA}
T {cascode, so MP2 sees the DAC's drain voltage} 1090 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=MNC2
W=1.5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l33 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l34 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 980 60 0 0 {name=l35 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l36 sig_type=std_logic lab=VSSA}
T {cascode} 1090 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 180 0 0 {name=MN2[2:0]
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l37 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1020 210 0 1 {name=l38 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 980 180 0 0 {name=l39 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l40 sig_type=std_logic lab=VSSA}
T {three NMOS units, 300 nA into the PMOS diode} 1090 160 0 0 0.2 0.2 {}
T {VBPC branch} 1480 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MDP[3:0]
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l41 sig_type=std_logic lab=VDDA,dp1,dp2,dp3}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l42 sig_type=std_logic lab=dp1,dp2,dp3,VBPC}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l43 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l44 sig_type=std_logic lab=VDDA}
T {four units in series: the PMOS mains keep about 0.2 V across them at tt} 1590 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -80 0 0 {name=MNC3
W=0.5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -110 0 1 {name=l45 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=l46 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1480 -80 0 0 {name=l47 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1520 -80 0 1 {name=l48 sig_type=std_logic lab=VSSA}
T {cascode} 1590 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 40 0 0 {name=MN3
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 10 0 1 {name=l49 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l50 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1480 40 0 0 {name=l51 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1520 40 0 1 {name=l52 sig_type=std_logic lab=VSSA}
T {NMOS unit} 1590 20 0 0 0.2 0.2 {}
T {power-down pulls} -20 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 380 0 0 {name=MZN
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 350 0 1 {name=l53 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 410 0 1 {name=l54 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -20 380 0 0 {name=l55 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 380 0 1 {name=l56 sig_type=std_logic lab=VSSA}
T {VBN off; L=0.5 keeps its leakage off the line} 90 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 380 0 0 {name=MZNC
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 350 0 1 {name=l57 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 520 410 0 1 {name=l58 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 480 380 0 0 {name=l59 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 520 380 0 1 {name=l60 sig_type=std_logic lab=VSSA}
T {VBNC off} 590 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 380 0 0 {name=MZP
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 350 0 1 {name=l61 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1020 410 0 1 {name=l62 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 980 380 0 0 {name=l63 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1020 380 0 1 {name=l64 sig_type=std_logic lab=VDDA}
T {VBP off: DAC, gbias and buffers stop} 1090 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 380 0 0 {name=MZPC
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 350 0 1 {name=l65 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1520 410 0 1 {name=l66 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1480 380 0 0 {name=l67 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1520 380 0 1 {name=l68 sig_type=std_logic lab=VDDA}
T {VBPC off} 1590 360 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 560 0 0 {name=CWN
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 530 0 1 {name=l69 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 0 590 0 1 {name=l70 sig_type=std_logic lab=VSSA}
T {wire load estimate, line to gbias} 60 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 560 0 0 {name=CWNC
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 530 0 1 {name=l71 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 500 590 0 1 {name=l72 sig_type=std_logic lab=VSSA}
T {wire load estimate} 560 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 560 0 0 {name=CWP
m=1
value=40f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 530 0 1 {name=l73 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1000 590 0 1 {name=l74 sig_type=std_logic lab=VSSA}
T {wire load estimate, lines to DAC, gbias and buffers} 1060 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 560 0 0 {name=CWPC
m=1
value=40f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 530 0 1 {name=l75 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1500 590 0 1 {name=l76 sig_type=std_logic lab=VSSA}
T {wire load estimate} 1560 540 0 0 0.2 0.2 {}
