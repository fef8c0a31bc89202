* A cap_cmim that overrides the kit's scale factor
.subckt bad a b
xc1   a    b    cap_cmim w=36u l=36u sf=2e-6
.ends bad
