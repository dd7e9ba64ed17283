PERTIF review: power-down raised in the middle of the wake count
* ----------------------------------------------------------------------------
* pd_midcount.sp   PD released, raised mid-count, released again
* ----------------------------------------------------------------------------
.include netlist/pertif.spice

vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}
vrsup  vrsup 0 {vdd}
biref  vrsup iref i={100n*(temper+273.15)/300.15}

* code 8, count 24
vt0    t0s 0 0
rt0    t0s trim0 1k
vt1    t1s 0 0
rt1    t1s trim1 1k
vt2    t2s 0 0
rt2    t2s trim2 1k
vt3    t3s 0 {vdd}
rt3    t3s trim3 1k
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

* asleep, released at 10 us, asleep again at 30 us, released at 40 us
vpd    pds 0 pwl(0 {vddd} 10u {vddd} 10.005u 0 30u 0 30.005u {vddd} 40u {vddd} 40.005u 0)
rpd    pds pd 1k

cph    in 0 5p
rph    in 0 100meg
xdut   vdda 0 vddd 0 in iref trim0 trim1 trim2 trim3
+ count0 count1 count2 count3 count4 count5 clk pd ready outp outn pertif
csp    outp 0 2p
csn    outn 0 2p

.control
set num_threads=1
save vdda ready xdut.pre xdut.vdds xdut.rstn
tran 20n 105u 0 5n
let half = 0.5*v(vdda)[0]
meas tran tready when v(ready)=$&half rise=1
meas tran ready_mid max v(ready) from=10u to=40u
meas tran pre_asleep find v(xdut.pre) at=35u
meas tran vdds_asleep find v(xdut.vdds) at=38u
meas tran rstn_asleep find v(xdut.rstn) at=38u
let ready_us = (tready - 40u)*1e6
echo "ready_after_second_release_us = $&ready_us"
echo "ready_max_before_v = $&ready_mid"
echo "pre_asleep_v = $&pre_asleep"
echo "vdds_asleep_v = $&vdds_asleep"
echo "rstn_asleep_v = $&rstn_asleep"
.endc
.end
