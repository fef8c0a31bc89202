* Three cap_cmim in the forms a netlister may write, among parasitics that must not count
.param side=25u
.subckt three a b c
X1 a b cap_cmim l=10u w=10u
XC2  b  c  CAP_CMIM  W = {side}  L = 40U   ; top plate on b
xc3  c  a  cap_cmim
+ w=50e-6
+ l=5u $ narrow
Cw1 a c 2.5e-14
xp1 a c cparasitic c=1e-12
xr1 a b c rppd w=1u l=11u
.ends three
