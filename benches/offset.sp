amp3 input offset in the unity-gain follower
* ============================================================================
* offset.sp   OUT minus INP at the operating point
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
* Unity-gain follower at VCM
* ----------------------------------------------------------------------------
vdd     vdd    0      {vdd}
ibias   vdd    ibias  {ibias}
vinp    inp    0      dc {vcm}
cl      out    0      {cl}
xdut    vdd    0      inp    out    out    ibias  amp3

.control
op

* Either sign is a valid sample. The row takes the sigma over the samples.
let vos_mv = (v(out)-v(inp))*1e3
print vos_mv
.endc

.end
