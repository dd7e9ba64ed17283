PERTIF review: buffer output levels at code 0
* ----------------------------------------------------------------------------
* buffer_dc.sp   OUTP, OUTN and the shunt drain-source voltage
* ----------------------------------------------------------------------------
.include netlist/pertif.spice

vdda   vdda 0 {vdd}
vrsup  vrsup 0 {vdd}
biref  vrsup iref i={100n*(temper+273.15)/300.15}
vpd    pds 0 0
rpd    pds pd 1k
vpre   pres 0 0
rpre   pres pre 1k
vt     ts 0 0
rt0    ts trim0 1k
rt1    ts trim1 1k
rt2    ts trim2 1k
rt3    ts trim3 1k
cph    in 0 5p
rph    in 0 100meg
xcore  vdda 0 in q iref trim0 trim1 trim2 trim3 pd pre vbp vbpc pertif_core
xbufp  vdda 0 vbp vbpc pd in outp xp xp pertif_fvf
xbufn  vdda 0 vbp vbpc pd q outn xn xn pertif_fvf
csp    outp 0 2p
csn    outn 0 2p

.control
set num_threads=1
op
* the shunt device's source is on VSSA, so its drain-source voltage is the output
let vop = v(outp)*1e3
let von = v(outn)*1e3
let vin = v(in)*1e3
let vx = v(xp)*1e3
echo "vp_mv = $&vin"
echo "outp_mv = $&vop"
echo "outn_mv = $&von"
echo "shunt_vds_mv = $&vop"
echo "x_mv = $&vx"
.endc
.end
