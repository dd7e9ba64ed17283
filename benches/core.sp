PERTIF core bench: transimpedance of the core alone at the mid code
* ----------------------------------------------------------------------------
* core.sp   Peak of v(P) - v(Q) over the photodiode current
* ----------------------------------------------------------------------------

* supplies and reference
vdda   vdda 0 {vdd}
vrsup  vrsup 0 {vdd}
biref  vrsup iref i={100n*(temper+273.15)/300.15}

* code 8 and static controls through 1 kOhm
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

* photodiode, dark
iph    0 in dc 0 ac 1
cph    in 0 5p
rph    in 0 100meg

xcore  vdda 0 in q iref trim0 trim1 trim2 trim3 pd pre fast vbp vbpc pertif_core

.control
set num_threads=1
save in q
ac dec 400 10k 1meg
let z = db(v(in)-v(q))
meas ac pk max z
meas ac fpk max_at z
let f0 = fpk/1e3
echo "peak_dbohm = $&pk"
echo "f0_khz = $&f0"
.endc
.end
