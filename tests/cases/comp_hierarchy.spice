* A cap_cmim inside a subcircuit that the cell places twice
.subckt unit a b
xc1   a    b    cap_cmim w=20u l=20u
.ends unit
.subckt top a b
xu1   a    b    unit
xu2   a    b    unit
.ends top
