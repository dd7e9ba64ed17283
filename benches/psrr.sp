PERTIF psrr bench: VDDA ripple at 100 kHz referred to the input
* ----------------------------------------------------------------------------
* psrr.sp   Input-referred VDDA ripple at 100 kHz, code 8
* ----------------------------------------------------------------------------
.include netlist/pertif.spice

* supplies and reference
vdda   vdda 0 dc {vdd} ac 0
vrsup  vrsup 0 {vdd}
biref  vrsup iref i={100n*(temper+273.15)/300.15}

* static controls through 1 kOhm, code 8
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
iph    0 in dc 0 ac 0
cph    in 0 5p
rph    in 0 100meg

* device under test, each output with its sample capacitor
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
save outp outn xcore.vbpt vdda

* ripple on VDDA alone
alter vdda acmag=1
ac lin 1 100k 100k
let ripple = mag(v(outp)-v(outn))
let follow = mag(v(vdda)-v(xcore.vbpt))
set ripple_v = "$&ripple"
set follow_v = "$&follow"
destroy all

* signal current alone
alter vdda acmag=0
alter iph acmag=1
ac lin 1 100k 100k
let ztrans = mag(v(outp)-v(outn))
let rin = 1e9*$ripple_v/ztrans
let rout = 1e3*$ripple_v
let zdb = db(ztrans)
let gate_db = db($follow_v)
echo "ripple_mv_per_v = $&rout"
echo "ztrans_dbohm = $&zdb"
echo "gate_ripple_db = $&gate_db"
echo "psrr_na_per_v = $&rin"
.endc
.end
