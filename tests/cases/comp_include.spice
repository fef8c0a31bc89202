* A cell that includes another file, which the bench does not follow
.include comp_two.spice
.subckt top a b
xc1   a    b    cap_cmim w=20u l=20u
.ends top
