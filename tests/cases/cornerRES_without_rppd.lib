* Resistor corner library with the rppd sheet resistance left out
.LIB res_typ
  .param rsh_rhigh = 1360
  .param rsh_rsil  = 7.0
  .param res_area  = 1.0
  .param res_rpara = 1.0

.include resistors_mod.lib
.ENDL res_typ
