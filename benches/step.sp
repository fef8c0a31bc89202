amp3 step response, 50 mV follower and 500 mV inverting stage
* ============================================================================
* step.sp   Slew and settling of amp3 on small and large steps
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
* Supply and pulse timing
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}

* Both sources pulse at 200 ns with 50 ns edges and 3 us plateaus. The post
* script needs the last fifth of each plateau still to a tenth of the 0.1 %
* band, so the plateaus are long against the slow tail of the first sizing (near 270 ns).

* ----------------------------------------------------------------------------
* Unity-gain follower, 50 mV at INP
* ----------------------------------------------------------------------------
ib50    vdd     ib50    {ibias}
vin50   in50    0       dc {vcm} pulse({vcm} {vcm+0.05} 200n 50n 50n 3u 10u)
cl50    out50   0       {cl}
xdut    vdd     0       in50    out50   out50   ib50    amp3

* ----------------------------------------------------------------------------
* Inverting stage of gain -1, OUT 250 mV either side of VCM
* ----------------------------------------------------------------------------
ib500   vdd     ib500   {ibias}
vcm     cm      0       {vcm}
vin500  in500   0       dc {vcm+0.25} pulse({vcm+0.25} {vcm-0.25} 200n 50n 50n 3u 10u)
cl500   out500  0       {cl}
xinv    vdd     0       cm      inn500  out500  ib500   amp3

* The feedback resistor is driven from an ideal copy of OUT, so OUT carries CL
* alone, as in the follower. amp3's output resistance is near 19 kohm and its
* zero at 1/(R3 CC) is placed on the output pole, so any resistor on OUT
* detunes the doublet, while large resistors form a pole with the capacitance
* of INN. In runs at tt on the sizing of commit eb9b8f8, two 100 kohm resistors
* on OUT stretched the 1 % settling from 300 ns to 440 ns and two 1 Mohm
* resistors overshot by 27 %. Two 1 Mohm resistors each bypassed by 1 pF gave
* 243 ns, with the capacitive divider feeding the edge forward. With the copy,
* 100 ohm, 1 kohm and 10 kohm settle within 1 ns of each other.
rin     in500   inn500  1k
rfb     inn500  copy500 1k
ecopy   copy500 0       out500  0       1

.control
set wr_singlescale
set wr_vecnames
set numdgt=15

tran 1n 6.3u 0 1n
wrdata step_tran.dat v(in50) v(out50) v(in500) v(out500)

* Each inner node is written to a file of its own, so a topology without the
* node loses that line alone.
wrdata step_tail.dat v(xinv.tail)
wrdata step_v3.dat  v(xinv.v3)

* least tail voltage of the inverting stage's input pair
let tail_min_v = vecmin(v(xinv.tail))
print tail_min_v
.endc

.end
