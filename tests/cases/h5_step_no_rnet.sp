amp3 step bench without its feedback resistance parameter
.param vdd=1.2
.param cl=10p
.param vcm=0.6
.param ibias=10u
.include ../netlists/amp3.spice
vdd     vdd     0       {vdd}
rinr500 inr500  innr500 100k
rfbr500 innr500 outr500 100k
.control
tran 1n 6.3u 0 1n
.endc
.end
