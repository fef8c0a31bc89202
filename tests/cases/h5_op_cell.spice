* Small cell for the deck of the linear model's operating point
.subckt amp3 VDD VSS INP INN OUT IBIAS
.param mn_w=2u mn_l=0.5u mn_ng=1
.param c1_w=10u c1_l=10u
.param r1_w=0.5u r1_l=20u
xmn   OUT   INP   VSS  VSS  sg13_lv_nmos w={mn_w} l={mn_l} ng={mn_ng}
xc1   OUT   VSS   cap_cmim w={c1_w} l={c1_l}
xr1   INN   OUT   VSS  rppd w={r1_w} l={r1_l}
.ends amp3
