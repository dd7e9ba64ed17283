PERTIF output follower loop stability
* ----------------------------------------------------------------------------
* stab.sp   Loop gain of both output followers
* ----------------------------------------------------------------------------
* Each loop is opened between X and SG by double injection (Tian et al.,
* "Striving for small-signal stability", IEEE Circuits and Devices Magazine,
* 2001), so the loading at the break is kept. VINJ closes the loop at DC.

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDDA   vdda   0      {vdd}
VBENCH vbench 0      {vdd}
BIREF  vbench iref   I = 100n * (temper + 273.15) / 300.15
RPD    pd     0      1k
RPDB   pdb    vdda   1k

XBIAS  vdda 0 iref pd pdb vbn vbnc vbp vbpc pertif_bias

* ----------------------------------------------------------------------------
* M1 stand-ins at code 8 on nodes P and Q
* ----------------------------------------------------------------------------
IP     vbench p      3u
XM1P   p p 0 0 sky130_fd_pr__nfet_01v8 L=2 W=500 nf=50
+      ad=72.5 as=75.4 pd=514.5 ps=535.08
CP     p      0      30p
ISIGP  0      p      dc 0 ac 0

IQ     vbench q      3u
XM1Q   q q 0 0 sky130_fd_pr__nfet_01v8 L=2 W=500 nf=50
+      ad=72.5 as=75.4 pd=514.5 ps=535.08
CQ     q      0      30p
ISIGQ  0      q      dc 0 ac 0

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
