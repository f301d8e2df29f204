* Every bench names the macro xdut, so these loads reach its inner nets by hierarchical name

* TANK STRAPS
cw_var_p xdut.tank_p 0 6f
cw_var_n xdut.tank_n 0 6f
