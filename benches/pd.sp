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
* CLK source: the plain 1 MHz trapezoid with 5 ns edges.  The sequencer has
* no supply in power-down, so its flip-flops need no fine steps at the edges.
vclk  clks 0 pulse(0 {vddd} 500n 5n 5n 495n 1u)
rclk  clks clk 1k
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
