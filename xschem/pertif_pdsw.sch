v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pertif_pdsw.sch  power-down clamps and precharge switch} -400 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} -380 -480 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -380 -460 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} -380 -440 0 0 {name=p3 lab=PD}
C {devices/iopin.sym} -380 -420 0 0 {name=p4 lab=PRE}
C {devices/iopin.sym} -380 -400 0 0 {name=p5 lab=P}
C {devices/iopin.sym} -380 -380 0 0 {name=p6 lab=Q}
C {devices/iopin.sym} -380 -360 0 0 {name=p7 lab=PDB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCP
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {clamps P in sleep and sinks up to 100 nA ambient} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MCQ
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
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 520 30 0 1 {name=l6 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 480 0 0 0 {name=l7 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {clamps Q in sleep} 590 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MPRE
W=2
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 20 230 0 1 {name=l10 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 200 0 0 {name=l11 sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=VSSA}
T {about 1 kOhm at 1.62 V, far below 1/gm1; equal charge into P and Q at release} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MIP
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l13 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 430 0 1 {name=l14 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} -20 400 0 0 {name=l15 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {PD inverter; L=0.5 for low leakage in sleep} 90 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MIN
W=0.5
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
C {devices/lab_pin.sym} 520 370 0 1 {name=l17 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 520 430 0 1 {name=l18 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 480 400 0 0 {name=l19 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 520 400 0 1 {name=l20 sig_type=std_logic lab=VSSA}
T {PD inverter pull-down} 590 380 0 0 0.2 0.2 {}
