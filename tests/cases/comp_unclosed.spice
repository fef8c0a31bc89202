* A cell without its .ends
.subckt bad a b
xc1   a    b    cap_cmim w=20u l=20u
