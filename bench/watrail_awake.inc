* supplies through their package and grid impedance
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda_pkg 1
lvdda vdda_pkg vdda 0.5n
vvssa vssa_src 0 0
rvssa vssa_src vssa_pkg 0.5
lvssa vssa_pkg vssa 0.5n
vvddd vddd_src 0 {vlogic}
rvddd vddd_src vddd_pkg 1
lvddd vddd_pkg vddd 0.5n
rrail rail_src rail 1
rgrail grail_src grail 1

* awake and tracking from bench sources: ENIN high, CKREL low holds PHI high
venin enin_src 0 {vlogic}
renin enin_src enin 50
vckrel ckrel_src 0 0
rckrel ckrel_src ckrel 50
vckin ckin_src 0 0
rckin ckin_src ckin 50

xmacro vdda vssa vddd rail grail ckin ckrel enin out outg watrail
cpad out 0 1p
cpadg outg 0 1p
