* Capacitor corners for the passive sizer tests, values changed on purpose
.LIB cap_typ
.param cap_carea = 2.0E-15
.param cap_cpara  = 1.0

.include capacitors_mod.lib
.ENDL cap_typ

.LIB cap_bcs
.param cap_carea = 0.8*2.0E-15
.param cap_cpara  = 0.9

.include capacitors_mod.lib
.ENDL cap_bcs
