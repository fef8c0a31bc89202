* A cap_cmim whose width has a scale letter that SPICE does not know
.subckt bad a b
xc1   a    b    cap_cmim w=36q l=36u
.ends bad
