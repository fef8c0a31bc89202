* A cap_cmim without l, which ngspice would take as the kit's 7 um
.subckt bad a b
xc1   a    b    cap_cmim w=36u
.ends bad
