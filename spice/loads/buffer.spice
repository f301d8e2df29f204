* Every bench names the macro xdut, so these loads reach its inner nets by hierarchical name
* The outputs are macro pins, which every bench names out_p and out_n

* INPUT STRAPS
cw_buf_p xdut.tank_p 0 3f
cw_buf_n xdut.tank_n 0 3f

* OUTPUT STRAPS
cw_buf_op out_p 0 15f
cw_buf_on out_n 0 15f
