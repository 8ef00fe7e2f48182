* supplies through their package and grid resistance
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 1
vvddd vddd_src 0 {vlogic}
rvddd vddd_src vddd 1
rrail rail_src rail 1

* awake and tracking from bench sources: ENIN high, CKREL low holds PHI high
venin enin_src 0 {vlogic}
renin enin_src enin 50
vckrel ckrel_src 0 0
rckrel ckrel_src ckrel 50
vckin ckin_src 0 0
rckin ckin_src ckin 50

xmacro vdda 0 vddd rail ckin ckrel enin out watrail
cpad out 0 1p
