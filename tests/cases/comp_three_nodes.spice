* A cap_cmim with a third node
.subckt bad a b c
xc1   a    b    c    cap_cmim w=36u l=36u
.ends bad
