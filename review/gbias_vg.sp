PERTIF review: gate bias of the triode pair over the codes
* ----------------------------------------------------------------------------
* gbias_vg.sp   VG - V(P) and V(R) - V(P) at codes 0, 8 and 15
* ----------------------------------------------------------------------------
.param tb0=0 tb1=0 tb2=0 tb3=0 amb=0
.include netlist/pertif.spice

vdda   vdda 0 {vdd}
vrsup  vrsup 0 {vdd}
biref  vrsup iref i={100n*(temper+273.15)/300.15}
vpd    pds 0 0
rpd    pds pd 1k
vpre   pres 0 0
rpre   pres pre 1k
vt0    t0s 0 {vdd*tb0}
rt0    t0s trim0 1k
vt1    t1s 0 {vdd*tb1}
rt1    t1s trim1 1k
vt2    t2s 0 {vdd*tb2}
rt2    t2s trim2 1k
vt3    t3s 0 {vdd*tb3}
rt3    t3s trim3 1k
iph    0 in dc {amb}
cph    in 0 5p
rph    in 0 100meg
xcore  vdda 0 in q iref trim0 trim1 trim2 trim3 pd pre vbp vbpc pertif_core
xbufp  vdda 0 vbp vbpc pd in outp xp xp pertif_fvf
xbufn  vdda 0 vbp vbpc pd q outn xn xn pertif_fvf
csp    outp 0 2p
csn    outn 0 2p

.control
set num_threads=1
foreach amb 0 100n
  alterparam amb = $amb
  foreach code 0 8 15
    if $code = 0
      alterparam tb3 = 0
      alterparam tb0 = 0
      alterparam tb1 = 0
      alterparam tb2 = 0
    end
    if $code = 8
      alterparam tb3 = 1
    end
    if $code = 15
      alterparam tb0 = 1
      alterparam tb1 = 1
      alterparam tb2 = 1
    end
    reset
    op
    let vgp = (v(xcore.vg) - v(in))*1e3
    let vrp = (v(xcore.r) - v(in))*1e3
    let vp = v(in)*1e3
    let vhead = (v(vdda) - v(xcore.vg))*1e3
    echo "ambient $amb code $code"
    echo "vp_mv = $&vp"
    echo "vg_minus_vp_mv = $&vgp"
    echo "vr_minus_vp_mv = $&vrp"
    echo "vdd_minus_vg_mv = $&vhead"
    show m.xcore.xbiquad.xm2a[3].msky130_fd_pr__nfet_01v8 : vth vgs vds vdsat
    destroy all
  end
end
.endc
.end
