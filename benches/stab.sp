PERTIF output follower loop stability
* ----------------------------------------------------------------------------
* stab.sp   Loop gain of both output followers
* ----------------------------------------------------------------------------
* Each loop is opened between X and SG by double injection (Tian et al.,
* "Striving for small-signal stability", IEEE Circuits and Devices Magazine,
* 2001), so the loading at the break is kept. VINJ closes the loop at DC.

.param iamb=0
.include netlist/pertif.spice

* ----------------------------------------------------------------------------
* Supplies, reference and core at code 8
* ----------------------------------------------------------------------------
VDDA   vdda   0      {vdd}
VRSUP  vrsup  0      {vdd}
BIREF  vrsup  iref   I = 100n * (temper + 273.15) / 300.15
VPD    pds    0      0
RPD    pds    pd     1k
VPRE   pres   0      0
RPRE   pres   pre    1k
VFAST  fasts  0      0
RFAST  fasts  fast   1k
VT3    t3s    0      {vdd}
RT3    t3s    trim3  1k
RT0    trim0  0      1k
RT1    trim1  0      1k
RT2    trim2  0      1k

* photodiode
IPH    0      p      dc {iamb}
CPH    p      0      5p
RPH    p      0      100meg
ISIGP  0      p      dc 0 ac 0
ISIGQ  0      q      dc 0 ac 0

XCORE  vdda 0 p q iref trim0 trim1 trim2 trim3 pd pre fast vbp vbpc pertif_core

* ----------------------------------------------------------------------------
* Followers, loads and loop probes
* ----------------------------------------------------------------------------
XFP    vdda 0 vbp vbpc pd p outp xp sgp pertif_fvf
CLP    outp   0      2p
VINJP  sgp    xp     dc 0 ac 0
IINJP  0      xp     dc 0 ac 0

XFQ    vdda 0 vbp vbpc pd q outq xq sgq pertif_fvf
CLQ    outq   0      2p
VINJQ  sgq    xq     dc 0 ac 0
IINJQ  0      xq     dc 0 ac 0
* follower X nodes: from 0 V Newton needs thousands of iterations there, so
* the operating point starts from a nodeset near their level; where Newton
* still fails, ngspice's dynamic gmin stepping finds it
.nodeset v(xp)=0.5 v(xq)=0.5

.control
set num_threads=1
save v(p) v(q) v(outp) v(outq) v(xp) v(xq) v(sgp) v(sgq) vinjp#branch vinjq#branch
op

foreach side p q
  * voltage injection
  alter vinj$side acmag=1
  ac dec 50 1k 100meg
  set vplot = $curplot
  let vret = v(x$side)
  let vfwd = v(sg$side)
  alter vinj$side acmag=0

  * current injection
  alter iinj$side acmag=1
  ac dec 50 1k 100meg
  let iback = i(vinj$side)
  alter iinj$side acmag=0

  * Tian: T = (Tv Ti - 1) / (Tv + Ti + 2)
  let tv = -{$vplot}.vret / {$vplot}.vfwd
  let ti = (1 + iback) / (-iback)
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loopmag = mag(loop)
  let loopdeg = 180 / pi * cph(loop)
  meas ac ugf when loopmag=1 fall=1
  meas ac phase find loopdeg when loopmag=1 fall=1
  let pm = 180 + phase
  let ugfk = ugf / 1k
  echo "pm_deg = $&pm"
  echo "ugf_khz = $&ugfk"
end

* follower gain at 100 kHz
alter isigp acmag=1
alter isigq acmag=1
ac lin 1 100k 100k
let gainp = db(v(outp) / v(p))
let gainq = db(v(outq) / v(q))
echo "buffer_gain_db = $&gainp"
echo "buffer_gain_db = $&gainq"
.endc

.end
