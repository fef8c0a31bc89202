kit nmos at one bias, which needs the kit's models and OSDI libraries
* ============================================================================
* h3_kit_nmos.sp   One sg13_lv_nmos at its operating point
* ============================================================================
.lib cornerMOSlv.lib mos_tt
vg   g    0    0.6
vd   d    0    0.6
xn   d    g    0    0    sg13_lv_nmos w=1u l=0.5u ng=1

.control
op
let id_ua = -i(vd)*1e6
print id_ua
.endc
.end
