PERTIF boost bench: wake of the core and followers with FAST and PRE from sources
* ----------------------------------------------------------------------------
* boost.sp   Bias nodes at the end of FAST, output error after PRE
* ----------------------------------------------------------------------------
* PD falls at 2 us.  FAST and PRE fall where the sequencer drops them at the
* slow corner with the recommended count: FAST 25 us and PRE 28 us after PD.
.param trel=2u tfast=27u tpre=30u

* supplies and reference
vdda   vdda 0 {vdd}
vrsup  vrsup 0 {vdd}
biref  vrsup iref i={100n*(temper+273.15)/300.15}

* code 8 through 1 kOhm
vt3    t3s 0 {vdd}
rt3    t3s trim3 1k
rt0    trim0 0 1k
rt1    trim1 0 1k
rt2    trim2 0 1k

* wake controls with 5 ns edges through 1 kOhm
vpd    pds 0 pwl(0 {vdd} {trel} {vdd} {trel+5n} 0)
rpd    pds pd 1k
vfast  fasts 0 pwl(0 {vdd} {tfast} {vdd} {tfast+5n} 0)
rfast  fasts fast 1k
vpre   pres 0 pwl(0 {vdd} {tpre} {vdd} {tpre+5n} 0)
rpre   pres pre 1k

* photodiode, dark
iph    0 in dc 0
cph    in 0 5p
rph    in 0 100meg

xcore  vdda 0 in q iref trim0 trim1 trim2 trim3 pd pre fast vbp vbpc pertif_core
xbufp  vdda 0 vbp vbpc pd in outp xp xp pertif_fvf
xbufn  vdda 0 vbp vbpc pd q outn xn xn pertif_fvf
csp    outp 0 2p
csn    outn 0 2p

.control
set num_threads=1
save outp outn xcore.vg
tran 20n 80u 0 20n

* VG just before FAST falls against its settled value
meas tran vg_fast find v(xcore.vg) at=26.9u
meas tran vg_end avg v(xcore.vg) from=70u to=80u
let vg_error = abs(vg_fast - vg_end)*1e3
echo "vg_error_mv = $&vg_error"

* output error from 0.2 us after PRE against the mean of the last 10 us
let diff = v(outp)-v(outn)
meas tran base avg diff from=70u to=80u
let err = abs(diff - base)
meas tran worst max err from=30.2u to=80u
let settle = worst*1e3
echo "settle_mv = $&settle"
.endc
.end
