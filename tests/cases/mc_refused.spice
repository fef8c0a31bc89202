* amp3 with its input pair on a device the kit does not have, so ngspice refuses the deck
.subckt amp3 VDD VSS INP INN OUT IBIAS
.param m1_w=20u      m1_l=2u       m1_ng=4
.param m2_w=20u      m2_l=2u       m2_ng=4
xm0   tail  IBIAS VSS  VSS  sg13_lv_nmos w=8u l=2u ng=2
xm1   d1    INP   tail VSS  sg13_lv_nmoz w={m1_w}    l={m1_l}    ng={m1_ng}
xm2   OUT   INN   tail VSS  sg13_lv_nmos w={m2_w}    l={m2_l}    ng={m2_ng}
.ends amp3
