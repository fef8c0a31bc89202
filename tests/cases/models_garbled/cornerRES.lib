* Resistor corners whose res_typ section has no rsh_rppd
.LIB res_typ
  .param rsh_rhigh = 1360
.include resistors_mod.lib
.ENDL res_typ
