* Extraction parasitics and a transistor, no cap_cmim
.subckt none a b
Cw0 a b 4.5e-15
Cw1 a 0 1.2e-14
xp1 a b cparasitic c=1e-12
xm1 a b 0 0 sg13_lv_nmos w=1u l=0.13u
.ends none
