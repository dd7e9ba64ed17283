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
C {devices/capa.sym} 0 450 0 0 {name=CWG
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 420 0 1 {name=l21 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 0 480 0 1 {name=l22 sig_type=std_logic lab=VSSA}
T {wire load estimate} 60 430 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 450 0 0 {name=CWR
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 420 0 1 {name=l23 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 400 480 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {wire load estimate} 460 430 0 0 0.2 0.2 {}
