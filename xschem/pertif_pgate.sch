v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {pertif_pgate.sch   Sequencer power gate, clock buffer, reset delay and output isolation} -420 -820 0 0 0.4 0.4 {}
T {Sequencer supply header} -20 -720 0 0 0.3 0.3 {}
T {Reset release, delayed from PD falling} -20 -420 0 0 0.3 0.3 {}
T {PRE, FAST and READY forced from VDDA} -20 -100 0 0 0.3 0.3 {}
T {Powered nets enter the VDDS domain on gates only, to avoid feeding the off rail through a diffusion.} -420 760 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -740 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -710 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} -400 -680 0 0 {name=p3 lab=VDDD}
C {devices/iopin.sym} -400 -650 0 0 {name=p4 lab=VSSD}
C {devices/ipin.sym} -400 -620 0 0 {name=p5 lab=PD}
C {devices/iopin.sym} -400 -590 0 0 {name=p6 lab=VDDS}
C {devices/opin.sym} -400 -560 0 0 {name=p7 lab=RSTN}
C {devices/ipin.sym} -400 -530 0 0 {name=p8 lab=PRE_SEQ}
C {devices/ipin.sym} -400 -500 0 0 {name=p9 lab=FAST_SEQ}
C {devices/ipin.sym} -400 -470 0 0 {name=p10 lab=READY_SEQ}
C {devices/opin.sym} -400 -440 0 0 {name=p11 lab=PRE}
C {devices/opin.sym} -400 -410 0 0 {name=p12 lab=FAST}
C {devices/opin.sym} -400 -380 0 0 {name=p13 lab=READY}
C {devices/ipin.sym} -400 -350 0 0 {name=p14 lab=CLK}
C {devices/opin.sym} -400 -320 0 0 {name=p15 lab=CLKS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MH
L=0.35
W=8
nf=4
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
C {devices/lab_pin.sym} -20 -600 0 0 {name=l1 lab=PDH}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l2 lab=VDDD}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l3 lab=VDDD}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l4 lab=VDDS}
T {W=8 for about 1 kOhm on,
L=0.35 because L=0.15 leaks
30 nA/um at ff 70 C} -40 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -600 0 0 {name=CS1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -630 0 1 {name=l300 lab=VDDS}
C {devices/lab_pin.sym} 120 -570 0 1 {name=l301 lab=VSSD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -600 0 0 {name=CS2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -630 0 1 {name=l302 lab=VDDS}
C {devices/lab_pin.sym} 160 -570 0 1 {name=l303 lab=VSSD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -600 0 0 {name=CS3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -630 0 1 {name=l304 lab=VDDS}
C {devices/lab_pin.sym} 200 -570 0 1 {name=l305 lab=VSSD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -600 0 0 {name=CS4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -630 0 1 {name=l306 lab=VDDS}
C {devices/lab_pin.sym} 240 -570 0 1 {name=l307 lab=VSSD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -600 0 0 {name=CS5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 -630 0 1 {name=l308 lab=VDDS}
C {devices/lab_pin.sym} 280 -570 0 1 {name=l309 lab=VSSD}
T {5 x 1.8 pF (kit: 2 fF/um2) keep VDDS
within 50 mV through the clock
edges (vdds bench)} 100 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 -660 0 0 {name=MB1P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -660 0 0 {name=l7 lab=PD}
C {devices/lab_pin.sym} 400 -690 0 1 {name=l8 lab=VDDD}
C {devices/lab_pin.sym} 400 -660 0 1 {name=l9 lab=VDDD}
C {devices/lab_pin.sym} 400 -630 0 1 {name=l10 lab=PDN}
C {sky130_fd_pr/nfet_01v8.sym} 380 -540 0 0 {name=MB1N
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
C {devices/lab_pin.sym} 360 -540 0 0 {name=l11 lab=PD}
C {devices/lab_pin.sym} 400 -570 0 1 {name=l12 lab=PDN}
C {devices/lab_pin.sym} 400 -540 0 1 {name=l13 lab=VSSD}
C {devices/lab_pin.sym} 400 -510 0 1 {name=l14 lab=VSSD}
T {Header gate buffer on VDDD, so the
header sees exactly VDDD when off.
L=0.5 for pA leakage} 340 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -660 0 0 {name=MB2P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -660 0 0 {name=l15 lab=PDN}
C {devices/lab_pin.sym} 640 -690 0 1 {name=l16 lab=VDDD}
C {devices/lab_pin.sym} 640 -660 0 1 {name=l17 lab=VDDD}
C {devices/lab_pin.sym} 640 -630 0 1 {name=l18 lab=PDH}
C {sky130_fd_pr/nfet_01v8.sym} 620 -540 0 0 {name=MB2N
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
C {devices/lab_pin.sym} 600 -540 0 0 {name=l19 lab=PDN}
C {devices/lab_pin.sym} 640 -570 0 1 {name=l20 lab=PDH}
C {devices/lab_pin.sym} 640 -540 0 1 {name=l21 lab=VSSD}
C {devices/lab_pin.sym} 640 -510 0 1 {name=l22 lab=VSSD}
C {devices/capa.sym} 800 -600 0 0 {name=C1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 -630 0 1 {name=l23 lab=PDH}
C {devices/lab_pin.sym} 800 -570 0 1 {name=l24 lab=VSSD}
T {wire load estimate} 820 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -160 -360 0 0 {name=MRC1
L=20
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
C {devices/lab_pin.sym} -180 -360 0 0 {name=l25 lab=PD}
C {devices/lab_pin.sym} -140 -390 0 1 {name=l26 lab=VDDS}
C {devices/lab_pin.sym} -140 -360 0 1 {name=l27 lab=VDDS}
C {devices/lab_pin.sym} -140 -330 0 1 {name=l28 lab=CHARGE}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=MRC2
L=20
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
C {devices/lab_pin.sym} -20 -360 0 0 {name=l113 lab=PD}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l114 lab=CHARGE}
C {devices/lab_pin.sym} 20 -360 0 1 {name=l115 lab=VDDS}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l116 lab=DELAY}
T {two L=20 in series (the model
stops at L=20) charge CD to the
Schmitt threshold in about 1 us} -420 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=MRD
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
C {devices/lab_pin.sym} -20 -240 0 0 {name=l29 lab=PD}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l30 lab=DELAY}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l31 lab=VSSD}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l32 lab=VSSD}
T {clears CD while PD} -170 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 -300 0 0 {name=CD model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 -330 0 1 {name=l33 lab=DELAY}
C {devices/lab_pin.sym} 180 -270 0 1 {name=l34 lab=VSSD}
T {about 0.13 pF} 200 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -420 0 0 {name=MS1P
L=1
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
C {devices/lab_pin.sym} 280 -420 0 0 {name=l310 lab=DELAY}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l311 lab=VDDS}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l312 lab=VDDS}
C {devices/lab_pin.sym} 320 -390 0 1 {name=l313 lab=SP}
C {sky130_fd_pr/pfet_01v8.sym} 300 -340 0 0 {name=MS2P
L=1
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
C {devices/lab_pin.sym} 280 -340 0 0 {name=l314 lab=DELAY}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l315 lab=SP}
C {devices/lab_pin.sym} 320 -340 0 1 {name=l316 lab=VDDS}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l317 lab=DELAYB}
C {sky130_fd_pr/pfet_01v8.sym} 460 -340 0 0 {name=MS3P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -340 0 0 {name=l318 lab=DELAYB}
C {devices/lab_pin.sym} 480 -370 0 1 {name=l319 lab=SP}
C {devices/lab_pin.sym} 480 -340 0 1 {name=l320 lab=VDDS}
C {devices/lab_pin.sym} 480 -310 0 1 {name=l321 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -220 0 0 {name=MS1N
L=1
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
C {devices/lab_pin.sym} 280 -220 0 0 {name=l322 lab=DELAY}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l323 lab=DELAYB}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l324 lab=VSSD}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l325 lab=SN}
C {sky130_fd_pr/nfet_01v8.sym} 300 -140 0 0 {name=MS2N
L=1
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
C {devices/lab_pin.sym} 280 -140 0 0 {name=l326 lab=DELAY}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l327 lab=SN}
C {devices/lab_pin.sym} 320 -140 0 1 {name=l328 lab=VSSD}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l329 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 460 -220 0 0 {name=MS3N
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
C {devices/lab_pin.sym} 440 -220 0 0 {name=l330 lab=DELAYB}
C {devices/lab_pin.sym} 480 -250 0 1 {name=l331 lab=VDDS}
C {devices/lab_pin.sym} 480 -220 0 1 {name=l332 lab=VSSD}
C {devices/lab_pin.sym} 480 -190 0 1 {name=l333 lab=SN}
T {Schmitt trigger: DELAY crosses
about 0.65 VDDS once, and the
0.6 V of hysteresis keeps VDDS
noise off RSTN. L=1 stacks
limit the crowbar on the ramp} 500 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -360 0 0 {name=MR2P
L=0.35
W=0.84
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
C {devices/lab_pin.sym} 600 -360 0 0 {name=l43 lab=DELAYB}
C {devices/lab_pin.sym} 640 -390 0 1 {name=l44 lab=VDDS}
C {devices/lab_pin.sym} 640 -360 0 1 {name=l45 lab=VDDS}
C {devices/lab_pin.sym} 640 -330 0 1 {name=l46 lab=RSTN}
C {sky130_fd_pr/nfet_01v8.sym} 620 -240 0 0 {name=MR2N
L=0.35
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
C {devices/lab_pin.sym} 600 -240 0 0 {name=l47 lab=DELAYB}
C {devices/lab_pin.sym} 640 -270 0 1 {name=l48 lab=RSTN}
C {devices/lab_pin.sym} 640 -240 0 1 {name=l49 lab=VSSD}
C {devices/lab_pin.sym} 640 -210 0 1 {name=l50 lab=VSSD}
T {drives eleven reset pins} 580 -200 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 -300 0 0 {name=C2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l51 lab=RSTN}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l52 lab=VSSD}
T {wire load estimate} 820 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MA1P
L=20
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
C {devices/lab_pin.sym} -20 0 0 0 {name=l53 lab=PD}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l54 lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l55 lab=VDDA}
C {devices/lab_pin.sym} 20 30 0 1 {name=l56 lab=PDB}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MA1N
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
C {devices/lab_pin.sym} -20 120 0 0 {name=l57 lab=PD}
C {devices/lab_pin.sym} 20 90 0 1 {name=l58 lab=PDB}
C {devices/lab_pin.sym} 20 120 0 1 {name=l59 lab=VSSA}
C {devices/lab_pin.sym} 20 150 0 1 {name=l60 lab=VSSA}
T {MA1P at L=20 with CPB holds PDB low
about 100 ns after PD falls, so PRE
and FAST stay high until the sequencer
is up.
Other VDDA gates at L=0.5 or more
for pA leakage at ff 70 C} -170 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 60 0 0 {name=CPB model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 30 0 1 {name=l117 lab=PDB}
C {devices/lab_pin.sym} 160 90 0 1 {name=l118 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=MA8P
L=1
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
C {devices/lab_pin.sym} 180 260 0 0 {name=l119 lab=PDB}
C {devices/lab_pin.sym} 220 230 0 1 {name=l120 lab=VDDA}
C {devices/lab_pin.sym} 220 260 0 1 {name=l121 lab=VDDA}
C {devices/lab_pin.sym} 220 290 0 1 {name=l122 lab=PDL}
C {sky130_fd_pr/nfet_01v8.sym} 200 380 0 0 {name=MA8N
L=1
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
C {devices/lab_pin.sym} 180 380 0 0 {name=l123 lab=PDB}
C {devices/lab_pin.sym} 220 350 0 1 {name=l124 lab=PDL}
C {devices/lab_pin.sym} 220 380 0 1 {name=l125 lab=VSSA}
C {devices/lab_pin.sym} 220 410 0 1 {name=l126 lab=VSSA}
T {L=1 limits the crowbar
current on the slow ramp} 140 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 -20 0 0 {name=MA2P
L=0.5
W=0.84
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
C {devices/lab_pin.sym} 360 -20 0 0 {name=l61 lab=PDL}
C {devices/lab_pin.sym} 400 -50 0 1 {name=l62 lab=VDDA}
C {devices/lab_pin.sym} 400 -20 0 1 {name=l63 lab=VDDA}
C {devices/lab_pin.sym} 400 10 0 1 {name=l64 lab=NORMID}
T {PDL next to VDDA, so a
floating PRE_SEQ draws
nothing while PD} 440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 80 0 0 {name=MA3P
L=0.5
W=0.84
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
C {devices/lab_pin.sym} 360 80 0 0 {name=l65 lab=PRE_SEQ}
C {devices/lab_pin.sym} 400 50 0 1 {name=l66 lab=NORMID}
C {devices/lab_pin.sym} 400 80 0 1 {name=l67 lab=VDDA}
C {devices/lab_pin.sym} 400 110 0 1 {name=l68 lab=PREB}
C {sky130_fd_pr/nfet_01v8.sym} 380 200 0 0 {name=MA2N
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
C {devices/lab_pin.sym} 360 200 0 0 {name=l69 lab=PRE_SEQ}
C {devices/lab_pin.sym} 400 170 0 1 {name=l70 lab=PREB}
C {devices/lab_pin.sym} 400 200 0 1 {name=l71 lab=VSSA}
C {devices/lab_pin.sym} 400 230 0 1 {name=l72 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 540 200 0 0 {name=MA3N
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
C {devices/lab_pin.sym} 520 200 0 0 {name=l73 lab=PDL}
C {devices/lab_pin.sym} 560 170 0 1 {name=l74 lab=PREB}
C {devices/lab_pin.sym} 560 200 0 1 {name=l75 lab=VSSA}
C {devices/lab_pin.sym} 560 230 0 1 {name=l76 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 760 0 0 0 {name=MA4P
L=0.5
W=0.84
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
C {devices/lab_pin.sym} 740 0 0 0 {name=l77 lab=PREB}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l78 lab=VDDA}
C {devices/lab_pin.sym} 780 0 0 1 {name=l79 lab=VDDA}
C {devices/lab_pin.sym} 780 30 0 1 {name=l80 lab=PRE}
C {sky130_fd_pr/nfet_01v8.sym} 760 120 0 0 {name=MA4N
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
C {devices/lab_pin.sym} 740 120 0 0 {name=l81 lab=PREB}
C {devices/lab_pin.sym} 780 90 0 1 {name=l82 lab=PRE}
C {devices/lab_pin.sym} 780 120 0 1 {name=l83 lab=VSSA}
C {devices/lab_pin.sym} 780 150 0 1 {name=l84 lab=VSSA}
T {W=0.84 P for a
balanced edge} 720 170 0 0 0.2 0.2 {}
C {devices/capa.sym} 940 60 0 0 {name=C3
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 940 30 0 1 {name=l85 lab=PRE}
C {devices/lab_pin.sym} 940 90 0 1 {name=l86 lab=VSSA}
T {wire load estimate} 960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 380 0 0 {name=MA5P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 380 0 0 {name=l87 lab=READY_SEQ}
C {devices/lab_pin.sym} 400 350 0 1 {name=l88 lab=VDDA}
C {devices/lab_pin.sym} 400 380 0 1 {name=l89 lab=VDDA}
C {devices/lab_pin.sym} 400 410 0 1 {name=l90 lab=READYB}
C {sky130_fd_pr/pfet_01v8.sym} 540 380 0 0 {name=MA6P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 380 0 0 {name=l91 lab=PDB}
C {devices/lab_pin.sym} 560 350 0 1 {name=l92 lab=VDDA}
C {devices/lab_pin.sym} 560 380 0 1 {name=l93 lab=VDDA}
C {devices/lab_pin.sym} 560 410 0 1 {name=l94 lab=READYB}
C {sky130_fd_pr/nfet_01v8.sym} 380 500 0 0 {name=MA5N
L=0.5
W=0.84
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
C {devices/lab_pin.sym} 360 500 0 0 {name=l95 lab=READY_SEQ}
C {devices/lab_pin.sym} 400 470 0 1 {name=l96 lab=READYB}
C {devices/lab_pin.sym} 400 500 0 1 {name=l97 lab=VSSA}
C {devices/lab_pin.sym} 400 530 0 1 {name=l98 lab=NANDMID}
C {sky130_fd_pr/nfet_01v8.sym} 380 620 0 0 {name=MA6N
L=0.5
W=0.84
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
C {devices/lab_pin.sym} 360 620 0 0 {name=l99 lab=PDB}
C {devices/lab_pin.sym} 400 590 0 1 {name=l100 lab=NANDMID}
C {devices/lab_pin.sym} 400 620 0 1 {name=l101 lab=VSSA}
C {devices/lab_pin.sym} 400 650 0 1 {name=l102 lab=VSSA}
T {PDB next to VSSA, so a
floating READY_SEQ draws
nothing while PD} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 380 0 0 {name=MA7P
L=0.5
W=0.84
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
C {devices/lab_pin.sym} 740 380 0 0 {name=l103 lab=READYB}
C {devices/lab_pin.sym} 780 350 0 1 {name=l104 lab=VDDA}
C {devices/lab_pin.sym} 780 380 0 1 {name=l105 lab=VDDA}
C {devices/lab_pin.sym} 780 410 0 1 {name=l106 lab=READY}
C {sky130_fd_pr/nfet_01v8.sym} 760 500 0 0 {name=MA7N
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
C {devices/lab_pin.sym} 740 500 0 0 {name=l107 lab=READYB}
C {devices/lab_pin.sym} 780 470 0 1 {name=l108 lab=READY}
C {devices/lab_pin.sym} 780 500 0 1 {name=l109 lab=VSSA}
C {devices/lab_pin.sym} 780 530 0 1 {name=l110 lab=VSSA}
C {devices/capa.sym} 940 440 0 0 {name=C4
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 940 410 0 1 {name=l111 lab=READY}
C {devices/lab_pin.sym} 940 470 0 1 {name=l112 lab=VSSA}
T {wire load estimate} 960 430 0 0 0.2 0.2 {}
T {Clock buffer on VDDS} 1160 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=MC1P
L=1
W=0.84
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
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l201 lab=CLK}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l202 lab=VDDS}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l203 lab=VDDS}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l204 lab=CLKB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -480 0 0 {name=MC1N
L=1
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
C {devices/lab_pin.sym} 1180 -480 0 0 {name=l205 lab=CLK}
C {devices/lab_pin.sym} 1220 -510 0 1 {name=l206 lab=CLKB}
C {devices/lab_pin.sym} 1220 -480 0 1 {name=l207 lab=VSSD}
C {devices/lab_pin.sym} 1220 -450 0 1 {name=l208 lab=VSSD}
T {CLK arrives through 1 kOhm with
5 ns edges; the eleven clock pins get
short edges on the switched supply.
L=1 limits the crowbar current of
each slow edge; the output edge
into MC2 is far faster.} 1160 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=MC2P
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l209 lab=CLKB}
C {devices/lab_pin.sym} 1520 -630 0 1 {name=l210 lab=VDDS}
C {devices/lab_pin.sym} 1520 -600 0 1 {name=l211 lab=VDDS}
C {devices/lab_pin.sym} 1520 -570 0 1 {name=l212 lab=CLKS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -480 0 0 {name=MC2N
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1480 -480 0 0 {name=l213 lab=CLKB}
C {devices/lab_pin.sym} 1520 -510 0 1 {name=l214 lab=CLKS}
C {devices/lab_pin.sym} 1520 -480 0 1 {name=l215 lab=VSSD}
C {devices/lab_pin.sym} 1520 -450 0 1 {name=l216 lab=VSSD}
T {W=1.68 and 0.84 at minimum L
drive eleven clock pins and the
wire, about 40 fF, with short
edges} 1460 -420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 -540 0 0 {name=C5
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 -570 0 1 {name=l217 lab=CLKS}
C {devices/lab_pin.sym} 1700 -510 0 1 {name=l218 lab=VSSD}
T {wire load estimate} 1720 -550 0 0 0.2 0.2 {}
T {FAST from FAST_SEQ} 1180 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -20 0 0 {name=MA9P
L=0.5
W=0.84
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
C {devices/lab_pin.sym} 1160 -20 0 0 {name=l400 lab=PDL}
C {devices/lab_pin.sym} 1200 -50 0 1 {name=l401 lab=VDDA}
C {devices/lab_pin.sym} 1200 -20 0 1 {name=l402 lab=VDDA}
C {devices/lab_pin.sym} 1200 10 0 1 {name=l403 lab=FASTMID}
C {sky130_fd_pr/pfet_01v8.sym} 1180 80 0 0 {name=MA10P
L=0.5
W=0.84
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
C {devices/lab_pin.sym} 1160 80 0 0 {name=l404 lab=FAST_SEQ}
C {devices/lab_pin.sym} 1200 50 0 1 {name=l405 lab=FASTMID}
C {devices/lab_pin.sym} 1200 80 0 1 {name=l406 lab=VDDA}
C {devices/lab_pin.sym} 1200 110 0 1 {name=l407 lab=FASTB}
C {sky130_fd_pr/nfet_01v8.sym} 1180 200 0 0 {name=MA9N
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
C {devices/lab_pin.sym} 1160 200 0 0 {name=l408 lab=FAST_SEQ}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l409 lab=FASTB}
C {devices/lab_pin.sym} 1200 200 0 1 {name=l410 lab=VSSA}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l411 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1340 200 0 0 {name=MA10N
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
C {devices/lab_pin.sym} 1320 200 0 0 {name=l412 lab=PDL}
C {devices/lab_pin.sym} 1360 170 0 1 {name=l413 lab=FASTB}
C {devices/lab_pin.sym} 1360 200 0 1 {name=l414 lab=VSSA}
C {devices/lab_pin.sym} 1360 230 0 1 {name=l415 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MA11P
L=0.5
W=0.84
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
C {devices/lab_pin.sym} 1540 0 0 0 {name=l416 lab=FASTB}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l417 lab=VDDA}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l418 lab=VDDA}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l419 lab=FAST}
C {sky130_fd_pr/nfet_01v8.sym} 1560 120 0 0 {name=MA11N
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
C {devices/lab_pin.sym} 1540 120 0 0 {name=l420 lab=FASTB}
C {devices/lab_pin.sym} 1580 90 0 1 {name=l421 lab=FAST}
C {devices/lab_pin.sym} 1580 120 0 1 {name=l422 lab=VSSA}
C {devices/lab_pin.sym} 1580 150 0 1 {name=l423 lab=VSSA}
C {devices/capa.sym} 1740 60 0 0 {name=C6
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1740 30 0 1 {name=l424 lab=FAST}
C {devices/lab_pin.sym} 1740 90 0 1 {name=l425 lab=VSSA}
T {same gate as PRE: PDL next to
VDDA, so a floating FAST_SEQ
draws nothing while PD} 1240 -70 0 0 0.2 0.2 {}
T {wire load estimate} 1760 50 0 0 0.2 0.2 {}
