PERTIF ac bench: transimpedance of core and buffers over the trim codes
* ----------------------------------------------------------------------------
* ac.sp   Peak, bandwidth and f0 span over the 16 trim codes
* ----------------------------------------------------------------------------
.param iamb=0
.param tb0=0 tb1=0 tb2=0 tb3=1
.include netlist/pertif.spice

* supplies and reference
vdda   vdda 0 {vdd}
vrsup  vrsup 0 {vdd}
biref  vrsup iref i={100n*(temper+273.15)/300.15}

* static controls through 1 kOhm
vpd    pds 0 0
rpd    pds pd 1k
vpre   pres 0 0
rpre   pres pre 1k
vfast  fasts 0 0
rfast  fasts fast 1k
vt0    t0s 0 {vdd*tb0}
rt0    t0s trim0 1k
vt1    t1s 0 {vdd*tb1}
rt1    t1s trim1 1k
vt2    t2s 0 {vdd*tb2}
rt2    t2s trim2 1k
vt3    t3s 0 {vdd*tb3}
rt3    t3s trim3 1k

* photodiode
iph    0 in dc {iamb} ac 1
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
set bwmin = 1e12
set bwmax = 0
set missing = 0
let code = 0
while code < 16
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  alterparam tb0 = $&b0
  alterparam tb1 = $&b1
  alterparam tb2 = $&b2
  alterparam tb3 = $&b3
  set thiscode = "$&code"
  reset
  save outp outn
  ac dec 400 10k 1meg
  let z = db(v(outp)-v(outn))
  let pk = -1
  let fpk = -1
  let flo = 1e9
  let fhi = 0
  meas ac pk max z
  meas ac fpk max_at z
  let lvl = pk - 3
  meas ac flo when z=lvl rise=1
  meas ac fhi when z=lvl fall=last
  let bw = (fhi - flo)/1e3
  if pk < 0 | fpk <= 0 | flo >= 1e9 | fhi <= 0
    echo "code $thiscode has no peak or no band edge"
    set missing = 1
  end
  let f0 = fpk/1e3
  echo "code $thiscode"
  echo "peak_dbohm = $&pk"
  echo "bw_khz = $&bw"
  echo "code_f0_khz = $&f0"
  if bw < $bwmin
    set bwmin = "$&bw"
  end
  if bw > $bwmax
    set bwmax = "$&bw"
  end
  set f0_$thiscode = "$&f0"
  let code = $thiscode + 1
end
let spread = 100*($bwmax - $bwmin)/$bwmin
let down = 100*(1 - $f0_0/$f0_8)
let up = 100*($f0_15/$f0_8 - 1)
* A code without a peak or an edge leaves its preset in place; the spread and
* spans are then not printed, so their rows fail.
if $missing = 0
  echo "bw_spread_pct = $&spread"
  echo "span_down_pct = $&down"
  echo "span_up_pct = $&up"
end
.endc
.end
