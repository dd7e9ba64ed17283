PERTIF whole circuit at code 9
vpd pds 0 pwl(0 {vddd} 10.4e-6 {vddd} 1.0405e-5 0)
rpd pds pd 1k
vc0 c0s 0 {vddd*0}
rc0 c0s count0 1k
vc1 c1s 0 {vddd*0}
rc1 c1s count1 1k
vc2 c2s 0 {vddd*0}
rc2 c2s count2 1k
vc3 c3s 0 {vddd*0}
rc3 c3s count3 1k
vc4 c4s 0 {vddd*1}
rc4 c4s count4 1k
vc5 c5s 0 {vddd*1}
rc5 c5s count5 1k
.end
