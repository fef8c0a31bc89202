* Resistor corners for the passive sizer tests, values changed on purpose
.LIB res_typ
  .param rsh_rppd  = 300.0
  .param res_rpara = 1.0

.include resistors_mod.lib
.ENDL res_typ
