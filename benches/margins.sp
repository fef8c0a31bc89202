amp3 saturation margins of M9 and M12 at V3, inverting stage at three output levels
* ============================================================================
* margins.sp   VDS less VDSAT of M9 and M12 at three OUT levels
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
vdd     vdd     0       {vdd}
ibias   vdd     ibias   {ibias}
vinp    inp     0       dc {vcm}

* The source sits on a node at 2 VCM, so OUT = 2 VCM - V(in) is minus the
* source's DC whatever VCM is. The control block alters it to -0.6 and -0.85.
vtwice  twice   0       {2*vcm}
vin     in      twice   dc -0.35

* ----------------------------------------------------------------------------
* Inverting stage of gain -1
* ----------------------------------------------------------------------------
rin     in      inn     100k
rfb     inn     out     100k
cl      out     0       {cl}
xdut    vdd     0       inp     inn     out     ibias   amp3

* ----------------------------------------------------------------------------
* Replicas of one finger of M9 and of M12
* ----------------------------------------------------------------------------
* Extraction renumbers the devices, so their VDSAT cannot be read by name
* there. Each replica is one finger of its device (M9 0.95 um, M12 2 um, both
* 0.5 um long), without mismatch, on the block's own gate and drain voltages,
* so it has the device's VDSAT at that bias. The voltage-controlled sources
* only copy node voltages to the replicas and carry no signal of the block.
e9g     g9      0       xdut.pb  0      1
e9d     d9      0       xdut.v3  0      1
xr9     d9      g9      vdd     vdd     sg13_lv_pmos w=0.95u l=0.5u ng=1 mm_ok=0
e12g    g12     0       xdut.d10 0      1
e12d    d12     0       xdut.v3  0      1
xr12    d12     g12     0       0       sg13_lv_nmos w=2u l=0.5u ng=1 mm_ok=0

.control
* OUT at 0.35 V, set again because an alter outlives the reset between candidates
alter vin dc = -0.35
op
let out_lo_v  = v(out)
let v3_lo_v   = v(xdut.v3)
let m9_lo_mv  = (abs(@n.xr9.nsg13_lv_pmos[vds]) - abs(@n.xr9.nsg13_lv_pmos[vdss]))*1e3
let m12_lo_mv = (abs(@n.xr12.nsg13_lv_nmos[vds]) - abs(@n.xr12.nsg13_lv_nmos[vdss]))*1e3
print out_lo_v
print v3_lo_v
print m9_lo_mv
print m12_lo_mv

* OUT at 0.6 V
alter vin dc = -0.6
op
let out_mid_v  = v(out)
let v3_mid_v   = v(xdut.v3)
let m9_mid_mv  = (abs(@n.xr9.nsg13_lv_pmos[vds]) - abs(@n.xr9.nsg13_lv_pmos[vdss]))*1e3
let m12_mid_mv = (abs(@n.xr12.nsg13_lv_nmos[vds]) - abs(@n.xr12.nsg13_lv_nmos[vdss]))*1e3
print out_mid_v
print v3_mid_v
print m9_mid_mv
print m12_mid_mv

* OUT at 0.85 V
alter vin dc = -0.85
op
let out_hi_v  = v(out)
let v3_hi_v   = v(xdut.v3)
let m9_hi_mv  = (abs(@n.xr9.nsg13_lv_pmos[vds]) - abs(@n.xr9.nsg13_lv_pmos[vdss]))*1e3
let m12_hi_mv = (abs(@n.xr12.nsg13_lv_nmos[vds]) - abs(@n.xr12.nsg13_lv_nmos[vdss]))*1e3
print out_hi_v
print v3_hi_v
print m9_hi_mv
print m12_hi_mv
.endc

.end
