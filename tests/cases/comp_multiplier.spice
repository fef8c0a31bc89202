* A cap_cmim with m=2 beside a single one
.subckt pair a b
xc1   a    b    cap_cmim w=20u l=20u m=2
xc2   a    b    cap_cmim w=10u l=10u
.ends pair
