v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pertif_gbias.sch  gate bias of the triode pair} -400 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} -380 -480 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -380 -460 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} -380 -440 0 0 {name=p3 lab=VBP}
C {devices/iopin.sym} -380 -420 0 0 {name=p4 lab=VBN}
C {devices/iopin.sym} -380 -400 0 0 {name=p5 lab=R}
C {devices/iopin.sym} -380 -380 0 0 {name=p6 lab=VG}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP
W=0.42
L=16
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
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l2 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {the DAC's PMOS unit 0.42/16, 100 nA PTAT into the diode, matched to MS; no cascode, VG leaves about 0.3 V at 1.62 V} 90 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MDA[3:0]
W=0.5
L=15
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=VG,mda1,mda2,mda3}
C {devices/lab_pin.sym} 20 30 0 1 {name=l6 sig_type=std_logic lab=mda1,mda2,mda3,R}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=R}
T {two strings of the triode unit; 0.2 V overdrive at 100 nA} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MDB[3:0]
W=0.5
L=15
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
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 sig_type=std_logic lab=VG,mdb1,mdb2,mdb3}
C {devices/lab_pin.sym} 520 30 0 1 {name=l10 sig_type=std_logic lab=mdb1,mdb2,mdb3,R}
C {devices/lab_pin.sym} 480 0 0 0 {name=l11 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 sig_type=std_logic lab=R}
T {second diode string, matched to M2 and M3} 590 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MR
W=60
L=4
nf=6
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 20 230 0 1 {name=l14 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -20 200 0 0 {name=l15 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=VSSA}
T {M1/9 at I1/9: six of M1's fingers, so V(R) follows V(P) over the codes} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MS[1:0]
W=0.42
L=16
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
C {devices/lab_pin.sym} 520 170 0 1 {name=l17 sig_type=std_logic lab=R,ms1}
C {devices/lab_pin.sym} 520 230 0 1 {name=l18 sig_type=std_logic lab=ms1,VSSA}
C {devices/lab_pin.sym} 480 200 0 0 {name=l19 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 520 200 0 1 {name=l20 sig_type=std_logic lab=VSSA}
T {the bias's NMOS unit, two 0.42/16 in series, sinks the diode current, so MR carries exactly I1/9} 590 180 0 0 0.2 0.2 {}
C {devices/iopin.sym} -380 -360 0 0 {name=p7 lab=FAST}
C {devices/iopin.sym} -380 -340 0 0 {name=p8 lab=VBPB}
C {devices/iopin.sym} -380 -320 0 0 {name=p9 lab=VBNB}
T {VG boost, while FAST} 1000 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MVF[1:0]
W=0.42
L=16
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
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l101 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l102 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l103 sig_type=std_logic lab=VBPB}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l104 sig_type=std_logic lab=VDDA}
T {two more feed units on the boost line, so the diode strings carry three times the current while FAST} 1090 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MVA[3:0]
W=0.5
L=15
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
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l105 sig_type=std_logic lab=VG,mva1,mva2,mva3}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l106 sig_type=std_logic lab=mva1,mva2,mva3,wsb}
C {devices/lab_pin.sym} 980 0 0 0 {name=l107 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l108 sig_type=std_logic lab=R}
T {four more strings at the same current density, so VG stands where it will settle} 1090 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 120 0 0 {name=MVB[3:0]
W=0.5
L=15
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
C {devices/lab_pin.sym} 1020 90 0 1 {name=l109 sig_type=std_logic lab=VG,mvb1,mvb2,mvb3}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l110 sig_type=std_logic lab=mvb1,mvb2,mvb3,wsb}
C {devices/lab_pin.sym} 980 120 0 0 {name=l111 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l112 sig_type=std_logic lab=R}
C {sky130_fd_pr/nfet_01v8.sym} 1000 240 0 0 {name=MVC[3:0]
W=0.5
L=15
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
C {devices/lab_pin.sym} 1020 210 0 1 {name=l113 sig_type=std_logic lab=VG,mvc1,mvc2,mvc3}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l114 sig_type=std_logic lab=mvc1,mvc2,mvc3,wsb}
C {devices/lab_pin.sym} 980 240 0 0 {name=l115 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l116 sig_type=std_logic lab=R}
C {sky130_fd_pr/nfet_01v8.sym} 1000 360 0 0 {name=MVD[3:0]
W=0.5
L=15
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
C {devices/lab_pin.sym} 1020 330 0 1 {name=l117 sig_type=std_logic lab=VG,mvd1,mvd2,mvd3}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l118 sig_type=std_logic lab=mvd1,mvd2,mvd3,wsb}
C {devices/lab_pin.sym} 980 360 0 0 {name=l119 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l120 sig_type=std_logic lab=R}
C {sky130_fd_pr/nfet_01v8.sym} 1000 480 0 0 {name=MVW
W=1
L=0.15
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
C {devices/lab_pin.sym} 1020 450 0 1 {name=l121 sig_type=std_logic lab=wsb}
C {devices/lab_pin.sym} 1020 510 0 1 {name=l122 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 980 480 0 0 {name=l123 sig_type=std_logic lab=FAST}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l124 sig_type=std_logic lab=VSSA}
T {opens the strings' foot after FAST; their charge stays in the floating channels and little reaches VG} 1090 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MVSA[1:0]
W=0.42
L=16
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
C {devices/lab_pin.sym} 1020 570 0 1 {name=l125 sig_type=std_logic lab=R,mvsa}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l126 sig_type=std_logic lab=mvsa,VSSA}
C {devices/lab_pin.sym} 980 600 0 0 {name=l127 sig_type=std_logic lab=VBNB}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l128 sig_type=std_logic lab=VSSA}
T {two more sink units take the boost current out of R, so MR keeps I1/9} 1090 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 720 0 0 {name=MVSB[1:0]
W=0.42
L=16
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
C {devices/lab_pin.sym} 1020 690 0 1 {name=l129 sig_type=std_logic lab=R,mvsb}
C {devices/lab_pin.sym} 1020 750 0 1 {name=l130 sig_type=std_logic lab=mvsb,VSSA}
C {devices/lab_pin.sym} 980 720 0 0 {name=l131 sig_type=std_logic lab=VBNB}
C {devices/lab_pin.sym} 1020 720 0 1 {name=l132 sig_type=std_logic lab=VSSA}
