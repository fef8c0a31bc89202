* Two unrelated cells, each with a cap_cmim
.subckt first a b
xc1   a    b    cap_cmim w=20u l=20u
.ends first
.subckt second a b
xc1   a    b    cap_cmim w=10u l=10u
.ends second
