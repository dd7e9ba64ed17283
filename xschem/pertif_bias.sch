v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pertif_bias.sch  bias lines from IREF, low-passed trim gate line} -400 -640 0 0 0.4 0.4 {}
T {IREF is also the NMOS gate line; every branch is fed forward from it, so no state without current exists} -400 -600 0 0 0.2 0.2 {}
C {devices/iopin.sym} -380 -560 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -380 -540 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} -380 -520 0 0 {name=p3 lab=IREF}
C {devices/iopin.sym} -380 -500 0 0 {name=p4 lab=PD}
C {devices/iopin.sym} -380 -480 0 0 {name=p5 lab=PDB}
C {devices/iopin.sym} -380 -460 0 0 {name=p6 lab=FAST}
C {devices/iopin.sym} -380 -440 0 0 {name=p7 lab=VBPT}
C {devices/iopin.sym} -380 -420 0 0 {name=p8 lab=VBCT}
C {devices/iopin.sym} -380 -400 0 0 {name=p9 lab=VBP}
C {devices/iopin.sym} -380 -380 0 0 {name=p10 lab=VBPC}
T {reference and trim gate line} -20 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN1[1:0]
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
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=IREF,n1}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l2 sig_type=std_logic lab=n1,VSSA}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {NMOS unit: two 0.42/16 in series at 100 nA, 0.3 V overdrive and 13 um2 for matching; one 0.42/32 would fail at VDS = 0 in the ss model} 90 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MN2T[2:0]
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
C {devices/lab_pin.sym} 20 -70 0 1 {name=l5 sig_type=std_logic lab=vbpd}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l6 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l7 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {three units pull 300 nA; no cascode, vbpd is 0.36 V at ss_cold} 90 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN2B[2:0]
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
C {devices/lab_pin.sym} 20 50 0 1 {name=l9 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 20 110 0 1 {name=l10 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -20 80 0 0 {name=l11 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 80 0 1 {name=l12 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP2[2:0]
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 230 0 1 {name=l14 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} -20 200 0 0 {name=l15 sig_type=std_logic lab=vbpd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {PMOS unit 0.42/16 at 100 nA, 0.35 V overdrive and 6.7 um2 for matching; the DAC's unit} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MPC2
W=1
L=0.25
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
C {devices/lab_pin.sym} 20 290 0 1 {name=l17 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 20 350 0 1 {name=l18 sig_type=std_logic lab=vbpd}
C {devices/lab_pin.sym} -20 320 0 0 {name=l19 sig_type=std_logic lab=VBCT}
C {devices/lab_pin.sym} 20 320 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {the DAC's cascode unit, so the diode units see the DAC's drain voltage} 90 300 0 0 0.2 0.2 {}
T {wake boost, while FAST} 500 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MNBT[11:0]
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
C {devices/lab_pin.sym} 520 -230 0 1 {name=l21 sig_type=std_logic lab=vbpd}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l22 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l23 sig_type=std_logic lab=VBNB}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {twelve more units pull 1.2 uA, so the gate line comes down within the first 10 us of FAST} 590 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -80 0 0 {name=MNBB[11:0]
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
C {devices/lab_pin.sym} 520 -110 0 1 {name=l25 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l26 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l27 sig_type=std_logic lab=VBNB}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l28 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 500 40 0 0 {name=MSN
W=0.42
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
C {devices/lab_pin.sym} 520 10 0 1 {name=l29 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 520 70 0 1 {name=l30 sig_type=std_logic lab=VBNB}
C {devices/lab_pin.sym} 480 40 0 0 {name=l31 sig_type=std_logic lab=FAST}
C {devices/lab_pin.sym} 520 40 0 1 {name=l32 sig_type=std_logic lab=VSSA}
T {joins their gates to IREF; gates are switched, not drains, so IREF keeps its charge at release} 590 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 160 0 0 {name=MZB
W=0.42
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
C {devices/lab_pin.sym} 520 130 0 1 {name=l33 sig_type=std_logic lab=VBNB}
C {devices/lab_pin.sym} 520 190 0 1 {name=l34 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 480 160 0 0 {name=l35 sig_type=std_logic lab=FASTB}
C {devices/lab_pin.sym} 520 160 0 1 {name=l36 sig_type=std_logic lab=VSSA}
T {holds their gates at VSSA} 590 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 280 0 0 {name=MPB[11:0]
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
C {devices/lab_pin.sym} 520 250 0 1 {name=l37 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 520 310 0 1 {name=l38 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 480 280 0 0 {name=l39 sig_type=std_logic lab=VBPB}
C {devices/lab_pin.sym} 520 280 0 1 {name=l40 sig_type=std_logic lab=VDDA}
T {twelve more diode units, so the current density and vbpd stay as without FAST} 590 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MSP
W=0.42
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
C {devices/lab_pin.sym} 520 370 0 1 {name=l41 sig_type=std_logic lab=vbpd}
C {devices/lab_pin.sym} 520 430 0 1 {name=l42 sig_type=std_logic lab=VBPB}
C {devices/lab_pin.sym} 480 400 0 0 {name=l43 sig_type=std_logic lab=FAST}
C {devices/lab_pin.sym} 520 400 0 1 {name=l44 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 500 520 0 0 {name=MZPB
W=0.42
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
C {devices/lab_pin.sym} 520 490 0 1 {name=l45 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 520 550 0 1 {name=l46 sig_type=std_logic lab=VBPB}
C {devices/lab_pin.sym} 480 520 0 0 {name=l47 sig_type=std_logic lab=FAST}
C {devices/lab_pin.sym} 520 520 0 1 {name=l48 sig_type=std_logic lab=VDDA}
T {holds their gates at VDDA} 590 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 640 0 0 {name=MIP
W=0.42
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
C {devices/lab_pin.sym} 520 610 0 1 {name=l49 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 520 670 0 1 {name=l50 sig_type=std_logic lab=FASTB}
C {devices/lab_pin.sym} 480 640 0 0 {name=l51 sig_type=std_logic lab=FAST}
C {devices/lab_pin.sym} 520 640 0 1 {name=l52 sig_type=std_logic lab=VDDA}
T {FAST inverter} 590 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 760 0 0 {name=MIN
W=0.42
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
C {devices/lab_pin.sym} 520 730 0 1 {name=l53 sig_type=std_logic lab=FASTB}
C {devices/lab_pin.sym} 520 790 0 1 {name=l54 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 480 760 0 0 {name=l55 sig_type=std_logic lab=FAST}
C {devices/lab_pin.sym} 520 760 0 1 {name=l56 sig_type=std_logic lab=VSSA}
T {gate-line low-pass} 1000 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MR[19:0]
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
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l57 sig_type=std_logic lab=vbpd,r1,r2,r3,r4,r5,r6,r7,r8,r9,r10,r11,r12,r13,r14,r15,r16,r17,r18,r19}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l58 sig_type=std_logic lab=r1,r2,r3,r4,r5,r6,r7,r8,r9,r10,r11,r12,r13,r14,r15,r16,r17,r18,r19,VBPT}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l59 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l60 sig_type=std_logic lab=vbpd}
T {about 6 MOhm: twenty 0.42/16 NMOS in triode, gates on VDDA; in their own p-well on vbpd, so the channel's capacitance follows VDDA} 1090 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -80 0 0 {name=MSW
W=0.42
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
C {devices/lab_pin.sym} 1020 -110 0 1 {name=l61 sig_type=std_logic lab=vbpd}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l62 sig_type=std_logic lab=VBPT}
C {devices/lab_pin.sym} 980 -80 0 0 {name=l63 sig_type=std_logic lab=FAST}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l64 sig_type=std_logic lab=VSSA}
T {shorts the resistor while FAST, with MSWP; small, for little charge at release} 1090 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 60 0 0 {name=CF model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l65 sig_type=std_logic lab=VBPT}
C {devices/lab_pin.sym} 1000 90 0 1 {name=l66 sig_type=std_logic lab=VDDA}
T {four 25 x 25 units, 5 pF to VDDA; with about 4 pF of DAC gates the corner is near 3 kHz, and VBPT follows VDDA at 100 kHz} 1060 40 0 0 0.2 0.2 {}
T {trim cascode line} 1500 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MDP[1:0]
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
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l67 sig_type=std_logic lab=VDDA,dp1}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l68 sig_type=std_logic lab=dp1,VBCT}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l69 sig_type=std_logic lab=VBCT}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l70 sig_type=std_logic lab=VDDA}
T {two PMOS units in series: the DAC units keep 0.43 V at ss_cold, above their 0.29 V saturation voltage} 1590 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -80 0 0 {name=MN3[1:0]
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
C {devices/lab_pin.sym} 1520 -110 0 1 {name=l71 sig_type=std_logic lab=VBCT,n3}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=l72 sig_type=std_logic lab=n3,VSSA}
C {devices/lab_pin.sym} 1480 -80 0 0 {name=l73 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1520 -80 0 1 {name=l74 sig_type=std_logic lab=VSSA}
T {one unit, 100 nA} 1590 -100 0 0 0.2 0.2 {}
T {follower and cascode lines, first-cut units} 2000 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=MN4[1:0]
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
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l75 sig_type=std_logic lab=VBP,n4}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l76 sig_type=std_logic lab=n4,VSSA}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l77 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l78 sig_type=std_logic lab=VSSA}
T {one unit, 100 nA} 2090 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -80 0 0 {name=MP4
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
C {devices/lab_pin.sym} 2020 -110 0 1 {name=l79 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l80 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 1980 -80 0 0 {name=l81 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2020 -80 0 1 {name=l82 sig_type=std_logic lab=VDDA}
T {the follower's PMOS unit 0.42/4, so each of its units carries 100 nA} 2090 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 40 0 0 {name=MPC4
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
C {devices/lab_pin.sym} 2020 10 0 1 {name=l83 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l84 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1980 40 0 0 {name=l85 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 2020 40 0 1 {name=l86 sig_type=std_logic lab=VDDA}
T {the follower's cascode} 2090 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 160 0 0 {name=MN5[1:0]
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
C {devices/lab_pin.sym} 2020 130 0 1 {name=l87 sig_type=std_logic lab=VBPC,n5}
C {devices/lab_pin.sym} 2020 190 0 1 {name=l88 sig_type=std_logic lab=n5,VSSA}
C {devices/lab_pin.sym} 1980 160 0 0 {name=l89 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2020 160 0 1 {name=l90 sig_type=std_logic lab=VSSA}
T {one unit, 100 nA} 2090 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 280 0 0 {name=MDQ[3:0]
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
C {devices/lab_pin.sym} 2020 250 0 1 {name=l91 sig_type=std_logic lab=VDDA,dq1,dq2,dq3}
C {devices/lab_pin.sym} 2020 310 0 1 {name=l92 sig_type=std_logic lab=dq1,dq2,dq3,VBPC}
C {devices/lab_pin.sym} 1980 280 0 0 {name=l93 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 2020 280 0 1 {name=l94 sig_type=std_logic lab=VDDA}
T {four 0.42/4 units in series: the follower's units keep about 0.2 V} 2090 260 0 0 0.2 0.2 {}
T {power-down pulls} -20 880 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MZN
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
C {devices/lab_pin.sym} 20 970 0 1 {name=l95 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l96 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l97 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l98 sig_type=std_logic lab=VSSA}
T {IREF off; L = 0.5 keeps its leakage off the line} 90 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1000 0 0 {name=MZD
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
C {devices/lab_pin.sym} 520 970 0 1 {name=l99 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l100 sig_type=std_logic lab=vbpd}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l101 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l102 sig_type=std_logic lab=VDDA}
T {vbpd off} 590 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MZT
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
C {devices/lab_pin.sym} 1020 970 0 1 {name=l103 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l104 sig_type=std_logic lab=VBPT}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l105 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l106 sig_type=std_logic lab=VDDA}
T {VBPT off: DAC and gate bias stop} 1090 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=MZC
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
C {devices/lab_pin.sym} 1520 970 0 1 {name=l107 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l108 sig_type=std_logic lab=VBCT}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l109 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l110 sig_type=std_logic lab=VDDA}
T {VBCT off} 1590 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=MZP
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
C {devices/lab_pin.sym} 2020 970 0 1 {name=l111 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l112 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l113 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l114 sig_type=std_logic lab=VDDA}
T {VBP off: followers stop} 2090 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1000 0 0 {name=MZPC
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
C {devices/lab_pin.sym} 2520 970 0 1 {name=l115 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2520 1030 0 1 {name=l116 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 2480 1000 0 0 {name=l117 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 2520 1000 0 1 {name=l118 sig_type=std_logic lab=VDDA}
T {VBPC off} 2590 980 0 0 0.2 0.2 {}
C {devices/iopin.sym} -380 -360 0 0 {name=p11 lab=VBPB}
C {devices/iopin.sym} -380 -340 0 0 {name=p12 lab=VBNB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MSWP
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1020 170 0 1 {name=l201 sig_type=std_logic lab=VBPT}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l202 sig_type=std_logic lab=vbpd}
C {devices/lab_pin.sym} 980 200 0 0 {name=l203 sig_type=std_logic lab=FASTB}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l204 sig_type=std_logic lab=VDDA}
T {PMOS half of the short: the NMOS alone turns off near VDDA while the line comes down} 1090 180 0 0 0.2 0.2 {}
T {IREF kick, while FAST} 3000 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -200 0 0 {name=MKP
W=0.42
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
C {devices/lab_pin.sym} 3020 -230 0 1 {name=l205 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3020 -170 0 1 {name=l206 sig_type=std_logic lab=kick1}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l207 sig_type=std_logic lab=FASTB}
C {devices/lab_pin.sym} 3020 -200 0 1 {name=l208 sig_type=std_logic lab=VDDA}
T {source of a few uA; only while FAST} 3090 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -80 0 0 {name=MKD
W=0.42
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
C {devices/lab_pin.sym} 3020 -110 0 1 {name=l209 sig_type=std_logic lab=kick1}
C {devices/lab_pin.sym} 3020 -50 0 1 {name=l210 sig_type=std_logic lab=kick2}
C {devices/lab_pin.sym} 2980 -80 0 0 {name=l211 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 3020 -80 0 1 {name=l212 sig_type=std_logic lab=VSSA}
T {off in power-down, where FAST is held high} 3090 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 40 0 0 {name=MKN
W=0.42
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
C {devices/lab_pin.sym} 3020 10 0 1 {name=l213 sig_type=std_logic lab=kick2}
C {devices/lab_pin.sym} 3020 70 0 1 {name=l214 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2980 40 0 0 {name=l215 sig_type=std_logic lab=vbpd}
C {devices/lab_pin.sym} 3020 40 0 1 {name=l216 sig_type=std_logic lab=VSSA}
T {off once vbpd is a VT below IREF, so the kick ends as the gate line comes down} 3090 20 0 0 0.2 0.2 {}
