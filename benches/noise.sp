amp3 input-referred noise in the unity-gain follower
* ============================================================================
* noise.sp   Input-referred noise density and its integral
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
* Unity-gain follower, noise referred to VINP
* ----------------------------------------------------------------------------
* vinp needs its AC value, because ngspice aborts .noise on an input source without one.
vdd     vdd    0      {vdd}
ibias   vdd    ibias  {ibias}
vinp    inp    0      dc {vcm} ac 1
cl      out    0      {cl}
xdut    vdd    0      inp    out    out    ibias  amp3

.control
* spectrum, 50 points a decade
noise v(out) vinp dec 50 10 10meg

* vn_int_uv is the input-referred density (inoise_spectrum) integrated in power
* from 10 Hz to 10 MHz, the band of the sweep above.
let vn_int_uv = inoise_total*1e6
print vn_int_uv

* The integrated plot is current after the sweep and the spectrum is the one
* before it. Plot names such as noise1 are avoided, because a batch run repeats
* this block for every candidate and the names count up.
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum

* density at 1 kHz
noise v(out) vinp lin 1 1k 1k
let vn_1k_nv = inoise_spectrum*1e9
print vn_1k_nv
.endc

.end
