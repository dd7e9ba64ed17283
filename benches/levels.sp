PERTIF levels bench: output DC levels at codes 0, 8 and 15, offset at code 8
* ----------------------------------------------------------------------------
* levels.sp   DC level of OUTP and OUTN, and v(OUTP) - v(OUTN)
* ----------------------------------------------------------------------------
.param iamb=0
.param tb0=0 tb1=0 tb2=0 tb3=0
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
iph    0 in dc {iamb}
cph    in 0 5p
rph    in 0 100meg

* device under test, each output with its sample capacitor
xcore  vdda 0 in q iref trim0 trim1 trim2 trim3 pd pre fast vbp vbpc pertif_core
xbufp  vdda 0 vbp vbpc pd in outp xp xp pertif_fvf
xbufn  vdda 0 vbp vbpc pd q outn xn xn pertif_fvf
.nodeset v(xp)=0.5 v(xn)=0.5
csp    outp 0 2p
csn    outn 0 2p

.control
set num_threads=1
foreach code 0 8 15
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b3 = floor($code/8)
  alterparam tb0 = $&b0
  alterparam tb1 = $&b1
  alterparam tb2 = $&b2
  alterparam tb3 = $&b3
  reset
  op
  let outp_mv = v(outp)*1e3
  let outn_mv = v(outn)*1e3
  echo "outp_mv_code$code = $&outp_mv"
  echo "outn_mv_code$code = $&outn_mv"

  * offset at the mid code
  if $code = 8
    let offset_mv = (v(outp) - v(outn))*1e3
    echo "offset_mv = $&offset_mv"
  end
end
.endc
.end
