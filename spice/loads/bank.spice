* Every bench names the macro xdut, so these loads reach its inner nets by hierarchical name

* TANK STRAPS OVER THE UNIT ARRAY, FIXED MIM BOTTOM PLATE ON TANK_N
cw_bank_p xdut.tank_p 0 10f
cw_bank_n xdut.tank_n 0 26f
