* Every bench names the macro xdut, so these loads reach its inner nets by hierarchical name

* TANK STRAPS TO MP AND MN, COUPLING MIM BOTTOM PLATE ON TANK_P
cw_gm_p xdut.tank_p 0 13f
cw_gm_n xdut.tank_n 0 8f
cw_gm_tail xdut.tail 0 10f
