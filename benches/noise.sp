PERTIF noise bench: integrated output noise at the mid code
* ----------------------------------------------------------------------------
* noise.sp   Output noise of v(outp,outn), 1 kHz to 1 MHz
* ----------------------------------------------------------------------------
.include netlist/pertif.spice

vdda   vdda 0 {vdd}
vrsup  vrsup 0 {vdd}
biref  vrsup iref i={100n*(temper+273.15)/300.15}

vpd    pds 0 0
rpd    pds pd 1k
vpre   pres 0 0
rpre   pres pre 1k
vfast  fasts 0 0
rfast  fasts fast 1k
vt0    t0s 0 0
rt0    t0s trim0 1k
vt1    t1s 0 0
rt1    t1s trim1 1k
vt2    t2s 0 0
rt2    t2s trim2 1k
vt3    t3s 0 {vdd}
rt3    t3s trim3 1k

* photodiode, dark
iph    0 in dc 0 ac 1
cph    in 0 5p
rph    in 0 100meg

xcore  vdda 0 in q iref trim0 trim1 trim2 trim3 pd pre fast vbp vbpc pertif_core
xbufp  vdda 0 vbp vbpc pd in outp xp xp pertif_fvf
xbufn  vdda 0 vbp vbpc pd q outn xn xn pertif_fvf
* follower X nodes: from 0 V Newton needs thousands of iterations there, so
* the operating point starts from a nodeset near their level; where Newton
* still fails, ngspice's dynamic gmin stepping finds it
.nodeset v(xp)=0.5 v(xn)=0.5
csp    outp 0 2p
csn    outn 0 2p

.control
set num_threads=1
noise v(outp,outn) iph dec 50 1k 1meg
setplot noise2
let vn = onoise_total*1e6
echo "vn_uvrms = $&vn"
set vn_uvrms = "$&vn"

* input-referred: the band's output noise over the peak transimpedance
save outp outn
ac dec 400 10k 1meg
let z = mag(v(outp)-v(outn))
meas ac zpeak max z
let zdb = db(zpeak)
let in_na = $vn_uvrms*1e-6/zpeak*1e9
echo "ztrans_peak_dbohm = $&zdb"
echo "in_narms = $&in_na"
.endc
.end
