v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -860 -560 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -860 -530 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -860 -500 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} -860 -470 0 0 {name=p4 lab=VBPC}
C {devices/ipin.sym} -860 -440 0 0 {name=p5 lab=PD}
C {devices/ipin.sym} -860 -410 0 0 {name=p6 lab=IN}
C {devices/opin.sym} -860 -380 0 0 {name=p7 lab=OUT}
C {devices/iopin.sym} -860 -350 0 0 {name=p8 lab=X}
C {devices/iopin.sym} -860 -320 0 0 {name=p9 lab=SG}
T {pertif_fvf.sch   Flipped voltage follower with isolated-well input} -900 -700 0 0 0.4 0.4 {}
T {Input device MIN sits in its own p-well (deep n-well) with the well on OUT.
X and SG are joined in the assembly and kept apart only to open the loop.} -900 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -420 -440 0 0 {name=MP1
L=4
W=0.42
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
C {devices/lab_pin.sym} -400 -410 0 1 {name=l1 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} -440 -440 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -400 -470 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -400 -440 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} -420 -320 0 0 {name=MC1
L=1
W=0.5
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
C {devices/lab_pin.sym} -400 -290 0 1 {name=l5 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -440 -320 0 0 {name=l6 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} -400 -350 0 1 {name=l7 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} -400 -320 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} -260 -440 0 0 {name=MP2
L=4
W=0.42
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
C {devices/lab_pin.sym} -240 -410 0 1 {name=l9 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} -280 -440 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -240 -470 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -240 -440 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} -260 -320 0 0 {name=MC2
L=1
W=0.5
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
C {devices/lab_pin.sym} -240 -290 0 1 {name=l13 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -280 -320 0 0 {name=l14 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} -240 -350 0 1 {name=l15 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} -240 -320 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} -100 -440 0 0 {name=MP3
L=4
W=0.42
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
C {devices/lab_pin.sym} -80 -410 0 1 {name=l17 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} -120 -440 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -80 -470 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -80 -440 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} -100 -320 0 0 {name=MC3
L=1
W=0.5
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
C {devices/lab_pin.sym} -80 -290 0 1 {name=l21 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -120 -320 0 0 {name=l22 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} -80 -350 0 1 {name=l23 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} -80 -320 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {MP1-MP3: three bias-line units, 0.3 uA into X
W=0.42 L=4 copies the VBP unit exactly} 0 -470 0 0 0.3 0.3 {}
T {MC1-MC3: cascode units on VBPC, W=0.5 L=1
high output resistance keeps the loop gain} 0 -350 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -260 -140 0 0 {name=MIN
L=0.5
W=1500
nf=150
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
C {devices/lab_pin.sym} -240 -170 0 1 {name=l25 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -280 -140 0 0 {name=l26 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -240 -110 0 1 {name=l27 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -240 -140 0 1 {name=l28 sig_type=std_logic lab=OUT}
T {MIN: W=1500 L=0.5 nf=150, weak inversion at 0.3 uA
W/L of 3000 puts its current density 80x below M1 at code 5,
of which the higher VT of the short channel takes back about 3.5x
L=0.5 keeps the input near 0.35 pF
body on OUT (own well), so the gain is near 1} -160 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -260 60 0 0 {name=MSH
L=4
W=12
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
C {devices/lab_pin.sym} -240 30 0 1 {name=l29 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -280 60 0 0 {name=l30 sig_type=std_logic lab=SG}
C {devices/lab_pin.sym} -240 90 0 1 {name=l31 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -240 60 0 1 {name=l32 sig_type=std_logic lab=VSSA}
T {MSH: W=12 L=4, weak inversion at 0.3 uA
saturated from about 4 UT of VDS
its VGS (X about 0.5 V) keeps MIN saturated
48 um2 of gate for low 1/f noise; W/L of 3 keeps X
as high as W=10 L=2 did, so OUT does not drop} -160 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 60 0 0 {name=MPD
L=0.5
W=0.42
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
C {devices/lab_pin.sym} -680 30 0 1 {name=l33 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -720 60 0 0 {name=l34 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} -680 90 0 1 {name=l35 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -680 60 0 1 {name=l36 sig_type=std_logic lab=VSSA}
T {MPD: pulls X and SG to VSSA while PD is high
minimum width, L=0.5 for low leakage on X} -880 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -120 0 0 {name=CC model=cap_mim_m3_1 W=63 L=63 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -150 0 1 {name=l37 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 560 -90 0 1 {name=l38 sig_type=std_logic lab=VSSA}
T {CC: 63 x 63 um, about 8.2 pF, dominant pole at X
MIN and MSH carry the same current and so have the same gm,
which needs CC well above the 2 pF load (66 deg margin)
4x the load damps the loop's peak near 200 kHz, where
MIN and MSH put most of their noise (3.3 pF: 106 uVrms)
no larger: 0.3 uA must charge X within the 25 us of FAST
bottom plate (c1) on VSSA} 680 -150 0 0 0.3 0.3 {}
C {devices/capa.sym} 560 100 0 0 {name=CW1
m=1
value=5f
}
C {devices/lab_pin.sym} 560 70 0 1 {name=l39 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 560 130 0 1 {name=l40 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 720 100 0 0 {name=CW2
m=1
value=5f
}
C {devices/lab_pin.sym} 720 70 0 1 {name=l41 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 720 130 0 1 {name=l42 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 880 100 0 0 {name=CW3
m=1
value=5f
}
C {devices/lab_pin.sym} 880 70 0 1 {name=l43 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 880 130 0 1 {name=l44 sig_type=std_logic lab=VSSA}
T {CW1-CW3: wire load estimate, 5 fF each} 560 170 0 0 0.3 0.3 {}
