amp3 step bench that sets its feedback resistance twice
.param vdd=1.2
.param cl=10p
.param vcm=0.6
.param ibias=10u
.param rnet=100k
.param rnet=30k
.include ../netlists/amp3.spice
vdd     vdd     0       {vdd}
rinr500 inr500  innr500 {rnet}
rfbr500 innr500 outr500 {rnet}
.control
tran 1n 6.3u 0 1n
.endc
.end
