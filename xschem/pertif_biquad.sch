v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pertif_biquad.sch  transimpedance biquad core} -400 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} -380 -480 0 0 {name=p1 lab=P}
C {devices/iopin.sym} -380 -460 0 0 {name=p2 lab=Q}
C {devices/iopin.sym} -380 -440 0 0 {name=p3 lab=VG}
C {devices/iopin.sym} -380 -420 0 0 {name=p4 lab=R}
C {devices/iopin.sym} -380 -400 0 0 {name=p5 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=540
L=4
nf=54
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {W/L 135 keeps IC near 0.04 at code 8; 54 fingers of 10 um, nine times the replica; L=4 halves gds, which widens the band} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2A[3:0]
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=P,m2a1,m2a2,m2a3}
C {devices/lab_pin.sym} 20 230 0 1 {name=l6 sig_type=std_logic lab=m2a1,m2a2,m2a3,Q}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=R}
T {triode string of 4 x 0.5/15 (L past 20 um must be stacked); body on R in its own p-well} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M2B[3:0]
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
C {devices/lab_pin.sym} 520 170 0 1 {name=l9 sig_type=std_logic lab=P,m2b1,m2b2,m2b3}
C {devices/lab_pin.sym} 520 230 0 1 {name=l10 sig_type=std_logic lab=m2b1,m2b2,m2b3,Q}
C {devices/lab_pin.sym} 480 200 0 0 {name=l11 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 520 200 0 1 {name=l12 sig_type=std_logic lab=R}
T {same string as M2A} 590 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M2C[3:0]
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
C {devices/lab_pin.sym} 1020 170 0 1 {name=l13 sig_type=std_logic lab=P,m2c1,m2c2,m2c3}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l14 sig_type=std_logic lab=m2c1,m2c2,m2c3,Q}
C {devices/lab_pin.sym} 980 200 0 0 {name=l15 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l16 sig_type=std_logic lab=R}
T {same string as M2A} 1090 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M2D[3:0]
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
C {devices/lab_pin.sym} 1520 170 0 1 {name=l17 sig_type=std_logic lab=P,m2d1,m2d2,m2d3}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l18 sig_type=std_logic lab=m2d1,m2d2,m2d3,Q}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l19 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l20 sig_type=std_logic lab=R}
T {same string as M2A} 1590 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M2E[3:0]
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
C {devices/lab_pin.sym} 2020 170 0 1 {name=l21 sig_type=std_logic lab=P,m2e1,m2e2,m2e3}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l22 sig_type=std_logic lab=m2e1,m2e2,m2e3,Q}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l23 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l24 sig_type=std_logic lab=R}
T {same string as M2A} 2090 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3A[3:0]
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l25 sig_type=std_logic lab=P,m3a1,m3a2,m3a3}
C {devices/lab_pin.sym} 20 430 0 1 {name=l26 sig_type=std_logic lab=m3a1,m3a2,m3a3,Q}
C {devices/lab_pin.sym} -20 400 0 0 {name=l27 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=R}
T {5 strings per device give 2.5 uS at 0.2 V overdrive} 90 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=M3B[3:0]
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
C {devices/lab_pin.sym} 520 370 0 1 {name=l29 sig_type=std_logic lab=P,m3b1,m3b2,m3b3}
C {devices/lab_pin.sym} 520 430 0 1 {name=l30 sig_type=std_logic lab=m3b1,m3b2,m3b3,Q}
C {devices/lab_pin.sym} 480 400 0 0 {name=l31 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 520 400 0 1 {name=l32 sig_type=std_logic lab=R}
T {same string as M2A} 590 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M3C[3:0]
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
C {devices/lab_pin.sym} 1020 370 0 1 {name=l33 sig_type=std_logic lab=P,m3c1,m3c2,m3c3}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l34 sig_type=std_logic lab=m3c1,m3c2,m3c3,Q}
C {devices/lab_pin.sym} 980 400 0 0 {name=l35 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l36 sig_type=std_logic lab=R}
T {same string as M2A} 1090 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M3D[3:0]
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
C {devices/lab_pin.sym} 1520 370 0 1 {name=l37 sig_type=std_logic lab=P,m3d1,m3d2,m3d3}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l38 sig_type=std_logic lab=m3d1,m3d2,m3d3,Q}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l39 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l40 sig_type=std_logic lab=R}
T {same string as M2A} 1590 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=M3E[3:0]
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
C {devices/lab_pin.sym} 2020 370 0 1 {name=l41 sig_type=std_logic lab=P,m3e1,m3e2,m3e3}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l42 sig_type=std_logic lab=m3e1,m3e2,m3e3,Q}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l43 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l44 sig_type=std_logic lab=R}
T {same string as M2A} 2090 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 650 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 0 620 0 1 {name=l45 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 0 680 0 1 {name=l46 sig_type=std_logic lab=VSSA}
T {16 units of 1.27 pF; with the 5 pF photodiode C1 is about 25 pF; one unit less than 17 puts the trimmed code mid-range at every corner} 60 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 650 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=15 spiceprefix=X}
C {devices/lab_pin.sym} 500 620 0 1 {name=l47 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 500 680 0 1 {name=l48 sig_type=std_logic lab=VSSA}
T {15 units; Cb = C2 + Cgs1, so k = Cb/C1 is about 1} 560 630 0 0 0.2 0.2 {}
