amp3 loop gain with Tian's probe in the closed follower
* ============================================================================
* loop.sp   Loop gain of amp3 by closed-loop probe
* ============================================================================

* sign-off values, set by the batch runner from the corner and the specification
.param vdd=1.2
.param cl=10p
.param vcm=0.6
.param ibias=10u

* standalone models and block, dropped by signoff
.include ../netlists/amp3.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

* ----------------------------------------------------------------------------
* Unity-gain follower
* ----------------------------------------------------------------------------
vdd     vdd    0      {vdd}
ibias   vdd    ibias  {ibias}
vinp    inp    0      dc {vcm} pulse({vcm} {vcm+0.003} 50n 0.1n 0.1n 10u 20u)
cl      out    0      {cl}
xdut    vdd    0      inp    fb     out    ibias  amp3

* probe in the feedback wire, iprobe on the + node of vprobe
vprobe  fb     out    dc 0 ac 1
iprobe  0      fb     dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
set numdgt=15

* supply current, reference branch included
op
let idd_ua = -i(vdd)*1e6
print idd_ua

* 3 mV step at INP, for the decay check of the post script
tran 0.1n 1.5u 0 0.2n
wrdata loop_tran.dat v(inp) v(out)

* voltage injection, then current injection
ac dec 100 1 10G
wrdata loop_ac_v.dat v(fb) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 100 1 10G
wrdata loop_ac_i.dat v(fb) i(vprobe)
.endc

.end
