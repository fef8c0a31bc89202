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
* Unity-gain follower, OUT at VCM
* ----------------------------------------------------------------------------
vdd        vdd       0         {vdd}
ibias      vdd       ibias     {ibias}
vinp       inp       0         dc {vcm} pulse({vcm} {vcm+0.003} 50n 0.1n 0.1n 10u 20u)
cl         out       0         {cl}
xdut       vdd       0         inp       fb        out       ibias     amp3

* probe in the feedback wire, iprobe on the + node of vprobe
vprobe     fb        out       dc 0      ac 1
iprobe     0         fb        dc 0      ac 0

* ----------------------------------------------------------------------------
* Followers with OUT at the ends of the output range
* ----------------------------------------------------------------------------
* INP stays at VCM, because with INP at 0.35 V the tail device of the input pair
* leaves saturation. OUT is moved by the DC value of the probe source instead. With
* 0.25 V INN sits at OUT + 0.25 V, so OUT = VCM - 0.25 V (lo), and -0.25 V gives
* OUT = VCM + 0.25 V (hi). The feedback factor stays 1, the worst case for stability.
* Each follower has its own supply and reference source, so idd_ua is the current of
* the VCM follower alone.
vdd_lo     vdd_lo    0         {vdd}
ibias_lo   vdd_lo    ibias_lo  {ibias}
vinp_lo    inp_lo    0         dc {vcm} pulse({vcm} {vcm+0.003} 50n 0.1n 0.1n 10u 20u)
cl_lo      out_lo    0         {cl}
xlo        vdd_lo    0         inp_lo    fb_lo     out_lo    ibias_lo  amp3
vprobe_lo  fb_lo     out_lo    dc 0.25   ac 1
iprobe_lo  0         fb_lo     dc 0      ac 0

vdd_hi     vdd_hi    0         {vdd}
ibias_hi   vdd_hi    ibias_hi  {ibias}
vinp_hi    inp_hi    0         dc {vcm} pulse({vcm} {vcm+0.003} 50n 0.1n 0.1n 10u 20u)
cl_hi      out_hi    0         {cl}
xhi        vdd_hi    0         inp_hi    fb_hi     out_hi    ibias_hi  amp3
vprobe_hi  fb_hi     out_hi    dc -0.25  ac 1
iprobe_hi  0         fb_hi     dc 0      ac 0

.control
set wr_singlescale
set wr_vecnames
set numdgt=15

* supply current of the VCM follower, reference branch included
op
let idd_ua = -i(vdd)*1e6
print idd_ua

* 3 mV step at INP, for the decay check of the post script
tran 0.1n 1.5u 0 0.2n
wrdata loop_tran.dat    v(inp)    v(out)
wrdata loop_lo_tran.dat v(inp_lo) v(out_lo)
wrdata loop_hi_tran.dat v(inp_hi) v(out_hi)

* voltage injection, then current injection, in all three followers at once
ac dec 100 1 10G
wrdata loop_ac_v.dat    v(fb)    i(vprobe)
wrdata loop_lo_ac_v.dat v(fb_lo) i(vprobe_lo)
wrdata loop_hi_ac_v.dat v(fb_hi) i(vprobe_hi)
alter vprobe    acmag=0
alter vprobe_lo acmag=0
alter vprobe_hi acmag=0
alter iprobe    acmag=1
alter iprobe_lo acmag=1
alter iprobe_hi acmag=1
ac dec 100 1 10G
wrdata loop_ac_i.dat    v(fb)    i(vprobe)
wrdata loop_lo_ac_i.dat v(fb_lo) i(vprobe_lo)
wrdata loop_hi_ac_i.dat v(fb_hi) i(vprobe_hi)
.endc

.end
