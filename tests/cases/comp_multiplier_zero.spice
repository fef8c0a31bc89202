* A cap_cmim with m=0
.subckt bad a b
xc1   a    b    cap_cmim w=20u l=20u m=0
.ends bad
