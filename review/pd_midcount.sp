PERTIF review: power-down raised in the middle of the wake count
* ----------------------------------------------------------------------------
* pd_midcount.sp   PD released, raised mid-count, released again
* ----------------------------------------------------------------------------
.include netlist/pertif.spice

vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}
vrsup  vrsup 0 {vdd}
biref  vrsup iref i={100n*(temper+273.15)/300.15}

* code 8, count 48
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
rc3    c0s count3 1k
vc1    c1s 0 {vddd}
rc4    c1s count4 1k
rc5    c1s count5 1k
vclk   clks 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
rclk   clks clk 1k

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
save ready xdut.pre xdut.vdds xdut.rstn
tran 20n 105u 0 5n
let half = 0.5*v(vdda)
meas tran tready when v(ready)=half[0] rise=1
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
