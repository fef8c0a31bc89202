amp3 input-referred noise at 1 kHz with the loop open at AC
* ============================================================================
* noise_open_loop.sp   Open-loop noise at 1 kHz, cross-check of the noise bench
* ============================================================================

.param vdd=1.2
.param cl=10p
.param vcm=0.6
.param ibias=10u

* standalone models and block, replaced by the batch runner
.include ../../netlists/amp3.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

* ----------------------------------------------------------------------------
* Follower at DC, open at AC as in the ac bench
* ----------------------------------------------------------------------------
vdd     vdd    0      {vdd}
ibias   vdd    ibias  {ibias}
vinp    inp    0      dc {vcm} ac 1
cl      out    0      {cl}
xdut    vdd    0      inp    inn    out    ibias  amp3
lopen   out    inn    1G
chold   inn    0      1

.control
noise v(out) vinp lin 1 1k 1k
let vn_1k_open_nv = inoise_spectrum*1e9
print vn_1k_open_nv
.endc

.end
