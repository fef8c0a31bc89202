amp3 operating point and junction capacitances for the batch tests
* ============================================================================
* batch_op.sp   Sizes-dependent figures of amp3 in the follower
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

vdd     vdd    0      {vdd}
ibias   vdd    ibias  {ibias}
vinp    inp    0      dc {vcm} ac 1
cl      out    0      {cl}
xdut    vdd    0      inp    out    out    ibias  amp3

.control
op
let m8_cjd  = @n.xdut.xm8.nsg13_lv_pmos[cjd]
let m8_cdd  = @n.xdut.xm8.nsg13_lv_pmos[cdd]
let m8_ids  = @n.xdut.xm8.nsg13_lv_pmos[ids]
let m1_cjs  = @n.xdut.xm1.nsg13_lv_nmos[cjs]
let m1_gm   = @n.xdut.xm1.nsg13_lv_nmos[gm]
let idd_ua  = -i(vdd)*1e6
print m8_cjd m8_cdd m8_ids m1_cjs m1_gm idd_ua
ac dec 10 1meg 100meg
meas ac gain_10meg_db find vdb(out) at=10meg
print gain_10meg_db
.endc

.end
