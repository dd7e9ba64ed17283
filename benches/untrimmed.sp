PERTIF untrimmed bench: centre frequency at the mid code
* ----------------------------------------------------------------------------
* untrimmed.sp   f0 of v(outp,outn) at code 8, no trim search
* ----------------------------------------------------------------------------
.param iamb=0
.include netlist/pertif.spice

* supplies and reference
vdda   vdda 0 {vdd}
vrsup  vrsup 0 {vdd}
biref  vrsup iref i={100n*(temper+273.15)/300.15}

* static controls through 1 kOhm, code 8
vpd    pds 0 0
rpd    pds pd 1k
vpre   pres 0 0
rpre   pres pre 1k
vfast  fasts 0 0
rfast  fasts fast 1k
vt3    t3s 0 {vdd}
rt3    t3s trim3 1k
rt0    trim0 0 1k
rt1    trim1 0 1k
rt2    trim2 0 1k

* photodiode
iph    0 in dc {iamb} ac 1
cph    in 0 5p
rph    in 0 100meg

* device under test, each output with its sample capacitor
xcore  vdda 0 in q iref trim0 trim1 trim2 trim3 pd pre fast vbp vbpc pertif_core
xbufp  vdda 0 vbp vbpc pd in outp xp xp pertif_fvf
xbufn  vdda 0 vbp vbpc pd q outn xn xn pertif_fvf
.nodeset v(xp)=0.5 v(xn)=0.5
csp    outp 0 2p
csn    outn 0 2p

* The sweep of 1000 points a decade is that of the trim search, so f0 is
* read to 0.25 %.
.control
set num_threads=1
save outp outn
ac dec 1000 30k 300k
let z = db(v(outp)-v(outn))
meas ac peak_dbohm max z
meas ac fpk max_at z
let f0 = fpk/1e3

* a peak at either end of the sweep is no centre frequency
if fpk > 31k & fpk < 290k
  echo "f0_khz = $&f0"
else
  echo "peak at the end of the sweep, $&f0 kHz"
end
.endc
.end
