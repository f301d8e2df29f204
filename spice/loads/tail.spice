* Every bench names the macro xdut, so these loads reach its inner nets by hierarchical name

* BIAS LINES
cw_tail_vbn xdut.vbn 0 20f
cw_tail_vbuf xdut.vbuf 0 20f
cw_tail_voff xdut.voff 0 30f
