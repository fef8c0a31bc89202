amp3 step response, follower and three gain -1 stages
* ============================================================================
* step.sp   Slew and settling of amp3 on small and large steps
* ============================================================================

* sign-off values, set by the batch runner from the corner and the specification
.param vdd=1.2
.param cl=10p
.param vcm=0.6
.param ibias=10u

* feedback resistors of the loaded stages, for studies of other values
.param rnet=100k

* standalone models and block, dropped by signoff
.include ../netlists/amp3.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

* ----------------------------------------------------------------------------
* Supply and pulse timing
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}

* Every source pulses at 200 ns with 50 ns edges and 3 us plateaus. The post
* script needs the last fifth of each plateau still to a tenth of the 0.1 %
* band, so the plateaus are long against the slowest tail of the follower
* (0.1 % settling near 500 ns at ff_hot).

* ----------------------------------------------------------------------------
* Unity-gain follower, 50 mV at INP
* ----------------------------------------------------------------------------
ib50    vdd     ib50    {ibias}
vin50   in50    0       dc {vcm} pulse({vcm} {vcm+0.05} 200n 50n 50n 3u 10u)
cl50    out50   0       {cl}
xdut    vdd     0       in50    out50   out50   ib50    amp3

* ----------------------------------------------------------------------------
* Capacitive stage of gain -1, OUT from 0.35 V to 0.85 V
* ----------------------------------------------------------------------------
* The 500 mV step is not taken on the follower. In one op per corner at commit
* 2d92fe1 (schematic, follower), INP at 0.35 V left the tail device M0 out of
* saturation at six of the seven sign-off corners, with VDS - VDSAT from -73 mV
* at ss_cold to +10 mV at ff_hot, and INP at 0.85 V left the input pair 4 mV
* at ss_hot. The inputs therefore stay at VCM, and the feedback is capacitive
* because any resistor on OUT detunes the doublet of 1/(R3 (CC + CD)) on the
* output pole 1/(RO CL).
ib500   vdd     ib500   {ibias}
vcm500  cm500   0       {vcm}
vin500  in500   0       dc {vcm+0.25} pulse({vcm+0.25} {vcm-0.25} 200n 50n 50n 3u 10u)
xinv    vdd     0       cm500   inn500  out500  ib500   amp3
cin500  in500   inn500  1p
cf500   inn500  out500  1p

* Cf in series with Cin loads OUT with 0.5 pF, so the grounded load is that
* much less than {cl} and OUT carries {cl} in all.
cl500   out500  0       {cl-0.5p}

* The DC path is 1 Gohm, because gate leakage of the input pair through a
* larger resistor moves OUT (by 38 mV at tt with 10 Gohm, 3.9 mV with 1 Gohm).
* Through Cf it drifts OUT by about 0.5 mV/us on the 0.85 V plateau, 0.3 mV
* over the final window or under a tenth of the 1 % band. From the input edge
* to the middle of the final window the drift adds up to about 1.4 mV, so the
* rising edge is timed against a band centred that far below the output just
* after it. vdc500 sets the DC level of OUT and carries no signal.
rdc500  inn500  dc500   1g
vdc500  dc500   out500  0.25

* ----------------------------------------------------------------------------
* Loaded stages of gain -1, two {rnet} resistors on OUT
* ----------------------------------------------------------------------------
* These stand for a user's feedback network. Their figures are stretch
* figures, because the resistors detune the doublet above.
ibr500  vdd     ibr500  {ibias}
vcmr500 cmr500  0       {vcm}
vinr500 inr500  0       dc {vcm+0.25} pulse({vcm+0.25} {vcm-0.25} 200n 50n 50n 3u 10u)
clr500  outr500 0       {cl}
xr500   vdd     0       cmr500  innr500 outr500 ibr500  amp3
rinr500 inr500  innr500 {rnet}
rfbr500 innr500 outr500 {rnet}

* OUT from 0.6 V to 0.65 V
ibr50   vdd     ibr50   {ibias}
vcmr50  cmr50   0       {vcm}
vinr50  inr50   0       dc {vcm} pulse({vcm} {vcm-0.05} 200n 50n 50n 3u 10u)
clr50   outr50  0       {cl}
xr50    vdd     0       cmr50   innr50  outr50  ibr50   amp3
rinr50  inr50   innr50  {rnet}
rfbr50  innr50  outr50  {rnet}

.control
set wr_singlescale
set wr_vecnames
set numdgt=15

tran 1n 6.3u 0 1n
wrdata step_tran.dat v(in50) v(out50) v(in500) v(out500) v(inr500) v(outr500) v(inr50) v(outr50)

* Each inner node is written to a file of its own, so a topology without the
* node loses that line alone.
wrdata step_tail.dat v(xinv.tail)
wrdata step_v3.dat  v(xinv.v3)

* least tail voltage of the capacitive stage's input pair
let tail_min_v = vecmin(v(xinv.tail))
print tail_min_v
.endc

.end
