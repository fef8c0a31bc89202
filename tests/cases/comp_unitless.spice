* A cap_cmim whose width lost its scale letter, 36 m
.subckt bad a b
xc1   a    b    cap_cmim w=36 l=36u
.ends bad
