* Every bench names the macro xdut, so these loads reach the comparator's inner nets by hierarchical name

* STRONGARM NODES
* Equal on both sides, so the estimate adds no offset
cw_cmp_tail xdut.xcmp.tail 0 2f
cw_cmp_x_p xdut.xcmp.x_p 0 1f
cw_cmp_x_n xdut.xcmp.x_n 0 1f
cw_cmp_out_p xdut.xcmp.out_p 0 2f
cw_cmp_out_n xdut.xcmp.out_n 0 2f

* STROBE AND LATCH
cw_cmp_clk_b xdut.xcmp.clk_b 0 3f
cw_cmp_q xdut.xcmp.q 0 1f
cw_cmp_qb xdut.xcmp.qb 0 1f
