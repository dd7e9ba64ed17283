PERTIF pd bench: power-down supply current
* ----------------------------------------------------------------------------
* pd.sp   VDDA plus VDDD current asleep, clock running, reference off
* ----------------------------------------------------------------------------
.include netlist/pertif.spice

vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}

* reference off: the pin is left to the IP
vt     ts 0 {vdd}
rt0    ts trim0 1k
rt1    ts trim1 1k
rt2    ts trim2 1k
rt3    ts trim3 1k
vc     cs 0 {vddd}
rc0    cs count0 1k
rc1    cs count1 1k
rc2    cs count2 1k
rc3    cs count3 1k
rc4    cs count4 1k
rc5    cs count5 1k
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
vpd    pds 0 {vddd}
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
save vdda#branch vddd#branch
tran 10n 30u 0 20n
meas tran ia avg vdda#branch from=10u to=30u
meas tran id avg vddd#branch from=10u to=30u
let idd = -(ia + id)*1e9
echo "idd_na = $&idd"
.endc
.end
