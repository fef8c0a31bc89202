* Capacitor corners with a unit on cap_carea, which the sizer must refuse
.LIB cap_typ
.param cap_carea = 1.5E-15F
.include capacitors_mod.lib
.ENDL cap_typ
