* Every bench names the macro xdut, so these loads reach its inner nets by hierarchical name
* The bus is drawn in no cell yet. Its floorplan and arithmetic are in the design notes (Tank bus).

* MET5 BUS, 175 UM BY 6 UM A SIDE, WITH VIA STACKS TO EACH CELL
cw_bus_p xdut.tank_p 0 25f
cw_bus_n xdut.tank_n 0 25f

* COUPLING BETWEEN THE TWO LINES
cw_bus_pn xdut.tank_p xdut.tank_n 3f
