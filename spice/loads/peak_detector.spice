* Every bench names the macro xdut, so these loads reach the detector's inner nets by hierarchical name

* COUPLING MIM BOTTOM PLATES
* The MIM model has no bottom-plate capacitance, so the met3 plate and the gate wire are carried here until extraction
cw_det_gate_p xdut.xdet.gate_p 0 0.4f
cw_det_gate_n xdut.xdet.gate_n 0 0.4f

* OUTPUTS TO THE COMPARATOR
cw_det_vdet xdut.vdet 0 5f
cw_det_vthr xdut.vthr 0 5f

* BIAS LINES
cw_det_vb xdut.xdet.vb 0 5f
cw_det_vb_low xdut.xdet.vb_low 0 5f
cw_det_pgate xdut.xdet.pgate 0 3f
