PERTIF idd bench: active supply current at the mid code
* ----------------------------------------------------------------------------
* idd.sp   VDDA plus VDDD current when ready, clock running
* ----------------------------------------------------------------------------
.include netlist/pertif.spice

* supplies and reference
vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}
vrsup  vrsup 0 {vdd}
biref  vrsup iref i={100n*(temper+273.15)/300.15}

* code 8, count 0, clock and wake-up through 1 kOhm
vt0    t0s 0 0
rt0    t0s trim0 1k
vt1    t1s 0 0
rt1    t1s trim1 1k
vt2    t2s 0 0
rt2    t2s trim2 1k
vt3    t3s 0 {vdd}
rt3    t3s trim3 1k
vc     cs 0 0
rc0    cs count0 1k
rc1    cs count1 1k
rc2    cs count2 1k
rc3    cs count3 1k
rc4    cs count4 1k
rc5    cs count5 1k
vclk   clks 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
rclk   clks clk 1k
vpd    pds 0 pwl(0 {vddd} 2u {vddd} 2.005u 0)
rpd    pds pd 1k

* photodiode, dark
cph    in 0 5p
rph    in 0 100meg

xdut   vdda 0 vddd 0 in iref trim0 trim1 trim2 trim3
+ count0 count1 count2 count3 count4 count5 clk pd ready outp outn pertif
csp    outp 0 2p
csn    outn 0 2p

.control
set num_threads=1
save vdda#branch vddd#branch ready
tran 10n 40u 0 5n
let tready = -1
meas tran tready when v(ready)=0.9 rise=1
meas tran ia avg vdda#branch from=30u to=40u
meas tran id avg vddd#branch from=30u to=40u
let active = -(ia + id)*1e6
let ready_before = 30u - tready
if ready_before < 0
  echo "ready did not rise before the window"
  let active = -1
end
echo "active_ua = $&active"
.endc
.end
