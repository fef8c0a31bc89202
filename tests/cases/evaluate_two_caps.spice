* evaluate_two_caps.spice   two cap_cmim of amp3's first sizing (36 um and 32 um squares)
.subckt amp3 VDD VSS INP INN OUT IBIAS
xcc   v1    v3    cap_cmim w=36u l=36u
xcd   vx    VSS   cap_cmim w=32u l=32u
.ends amp3
