PERTIF vdds bench: switched sequencer supply through the wake count
* ----------------------------------------------------------------------------
* vdds.sp   VDDS dip of pertif_pgate with the sequencer counting
* ----------------------------------------------------------------------------

vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}

* count 24, as in the system bench
vc0    c0s 0 0
rc0    c0s count0 1k
rc1    c0s count1 1k
rc2    c0s count2 1k
rc5    c0s count5 1k
vc1    c1s 0 {vddd}
rc3    c1s count3 1k
rc4    c1s count4 1k
* CLK source, typed out by scripts/clock_pwl.tcl
vclk  clks 0 pwl( 0 0 500n {vddd*0} 500.25n {vddd*0.05} 500.5n {vddd*0.1} 500.75n {vddd*0.15}
+ 501n {vddd*0.2} 501.25n {vddd*0.25} 501.5n {vddd*0.3} 501.75n {vddd*0.35} 502n {vddd*0.4}
+ 502.25n {vddd*0.45} 502.5n {vddd*0.5} 502.75n {vddd*0.55} 503n {vddd*0.6} 503.25n {vddd*0.65}
+ 503.5n {vddd*0.7} 503.75n {vddd*0.75} 504n {vddd*0.8} 504.25n {vddd*0.85} 504.5n {vddd*0.9}
+ 504.75n {vddd*0.95} 505n {vddd*1} 505.25n {vddd*1} 505.5n {vddd*1} 505.75n {vddd*1} 506n {vddd*1}
+ 506.25n {vddd*1} 506.5n {vddd*1} 506.75n {vddd*1} 507n {vddd*1} 507.25n {vddd*1} 507.5n {vddd*1}
+ 507.75n {vddd*1} 508n {vddd*1} 508.25n {vddd*1} 508.5n {vddd*1} 508.75n {vddd*1} 509n {vddd*1}
+ 509.25n {vddd*1} 509.5n {vddd*1} 509.75n {vddd*1} 510n {vddd*1} 1000n {vddd*1} 1000.25n {vddd*0.95}
+ 1000.5n {vddd*0.9} 1000.75n {vddd*0.85} 1001n {vddd*0.8} 1001.25n {vddd*0.75} 1001.5n {vddd*0.7}
+ 1001.75n {vddd*0.65} 1002n {vddd*0.6} 1002.25n {vddd*0.55} 1002.5n {vddd*0.5} 1002.75n {vddd*0.45}
+ 1003n {vddd*0.4} 1003.25n {vddd*0.35} 1003.5n {vddd*0.3} 1003.75n {vddd*0.25} 1004n {vddd*0.2}
+ 1004.25n {vddd*0.15} 1004.5n {vddd*0.1} 1004.75n {vddd*0.05} 1005n {vddd*0} 1005.25n {vddd*0}
+ 1005.5n {vddd*0} 1005.75n {vddd*0} 1006n {vddd*0} 1006.25n {vddd*0} 1006.5n {vddd*0} 1006.75n {vddd*0}
+ 1007n {vddd*0} 1007.25n {vddd*0} 1007.5n {vddd*0} 1007.75n {vddd*0} 1008n {vddd*0} 1008.25n {vddd*0}
+ 1008.5n {vddd*0} 1008.75n {vddd*0} 1009n {vddd*0} 1009.25n {vddd*0} 1009.5n {vddd*0} 1009.75n {vddd*0}
+ 1010n {vddd*0} 1500n 0 ) r=500n
rclk  clks clk 1k
* end of CLK source
vpd    pds 0 pwl(0 {vddd} 2u {vddd} 2.005u 0)
rpd    pds pd 1k

* PRE, FAST and READY loaded by an estimate of the gates they drive and the pin
xpgate vdda 0 vddd 0 pd vdds rstn pre_seq fast_seq ready_seq pre fast ready clk clkbuf
+ pertif_pgate
xseq   vdds 0 clkbuf rstn pd count0 count1 count2 count3 count4 count5
+ pre_seq fast_seq ready_seq pertif_seq
cpre   pre 0 20f
cfast  fast 0 20f
cready ready 0 20f

* The dip is taken from just after VDDS has charged at PD release to the end,
* so the reset release, the count, FAST and PRE falling and READY rising are all
* in it.
.control
set num_threads=1
save vddd vdds ready
tran 20n 58u 0 10n
let half = 0.5*v(vddd)[0]
meas tran tready when v(ready)=$&half rise=1
meas tran vdds_min min v(vdds) from=2.5u to=58u
let droop = (v(vddd)[0] - vdds_min)*1e3
let ready_us = (tready - 2u)*1e6
echo "droop_mv = $&droop"
echo "ready_us = $&ready_us"
.endc
.end
