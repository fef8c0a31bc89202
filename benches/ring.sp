amp3 inner-loop ringing, follower and AC-opened loop side by side
* ============================================================================
* ring.sp   Ringing of amp3 inner nodes with no input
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
* Supply, bias and input
* ----------------------------------------------------------------------------
vdd       vdd    0       {vdd}
ibclosed  vdd    ibc     {ibias}
ibopen    vdd    ibo     {ibias}

* A 1 mV, 1 ns kick at 100 ns is the only input. It disturbs a marginal inner
* loop that the exact operating point alone would leave at rest.
vinp      inp    0       dc {vcm} pulse({vcm} {vcm+0.001} 100n 0.1n 0.1n 1n 10u)

* ----------------------------------------------------------------------------
* Closed unity-gain follower
* ----------------------------------------------------------------------------
xclosed   vdd    0       inp    outc   outc   ibc    amp3
clc       outc   0       {cl}

* ----------------------------------------------------------------------------
* Loop open at AC, closed at DC through the inductor
* ----------------------------------------------------------------------------
xopen     vdd    0       inp    inno   outo   ibo    amp3
clo       outo   0       {cl}
lopen     outo   inno    1G
chold     inno   0       1

.control
op
let v3_closed_v = v(xclosed.v3)
let v3_open_v   = v(xopen.v3)
print v3_closed_v
print v3_open_v

tran 0.1n 2u 0 0.2n

* late window, in volts
meas tran pp_v1_closed pp v(xclosed.v1) from=1.5u to=2u
meas tran pp_v1_open   pp v(xopen.v1)   from=1.5u to=2u
meas tran pp_v2_closed pp v(xclosed.v2) from=1.5u to=2u
meas tran pp_v2_open   pp v(xopen.v2)   from=1.5u to=2u

* figures in mV
let ring_v1_closed_mv = pp_v1_closed*1e3
let ring_v1_open_mv   = pp_v1_open*1e3
let ring_v2_closed_mv = pp_v2_closed*1e3
let ring_v2_open_mv   = pp_v2_open*1e3
let ring_v1_mv = (ring_v1_closed_mv + ring_v1_open_mv + abs(ring_v1_closed_mv - ring_v1_open_mv))/2
let ring_v2_mv = (ring_v2_closed_mv + ring_v2_open_mv + abs(ring_v2_closed_mv - ring_v2_open_mv))/2
print ring_v1_closed_mv
print ring_v1_open_mv
print ring_v2_closed_mv
print ring_v2_open_mv
print ring_v1_mv
print ring_v2_mv
.endc

.end
