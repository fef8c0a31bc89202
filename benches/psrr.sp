amp3 supply rejection in the unity-gain follower
* ============================================================================
* psrr.sp   Rejection of VDD ripple at OUT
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
* Unity-gain follower, ripple on VDD
* ----------------------------------------------------------------------------
vdd     vdd    0      dc {vdd} ac 1
ibias   vdd    ibias  {ibias}
vinp    inp    0      dc {vcm}
cl      out    0      {cl}
xdut    vdd    0      inp    out    out    ibias  amp3

.control
ac dec 20 1 100meg
meas ac gain_10k  find vdb(out) at=10k
meas ac gain_1meg find vdb(out) at=1meg
let psrr_10k_db  = -gain_10k
let psrr_1meg_db = -gain_1meg
print psrr_10k_db
print psrr_1meg_db
.endc

.end
