* Two cap_cmim sized by .param in the cell, as the schematic writes them
.subckt two a b c
.param c1_w=20u   c1_l=20u
.param c2_w=10u   c2_l=30u
xc1   a    b    cap_cmim w={c1_w}  l={c1_l}
xr1   b    m    c    rppd w=1u l=11u
xc2   m    c    cap_cmim w={c2_w}  l={c2_l}
.ends two
