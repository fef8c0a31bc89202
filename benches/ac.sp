amp3 open-loop gain with the DC loop closed through an inductor
* ============================================================================
* ac.sp   Open-loop AC of amp3, cross-check of the loop bench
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
* Follower at DC, open at AC
* ----------------------------------------------------------------------------
vdd     vdd    0      {vdd}
ibias   vdd    ibias  {ibias}
vinp    inp    0      dc {vcm} ac 1
cl      out    0      {cl}
xdut    vdd    0      inp    inn    out    ibias  amp3
lopen   out    inn    1G
chold   inn    0      1

.control
ac dec 100 1 10g
meas ac a0_ol_db   find vdb(out) at=1
meas ac ugf_ol     when vdb(out)=0 cross=last
let ugf_ol_mhz = ugf_ol/1e6
print a0_ol_db
print ugf_ol_mhz
.endc

.end
