* Resistor corners for the broken-card tests
.LIB res_typ
  .param rsh_rppd  = 300.0
  .param res_rpara = 1.0

.include resistors_mod.lib
.ENDL res_typ
