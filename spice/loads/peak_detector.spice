* Every bench names the macro xdut, so these loads reach the detector's inner nets by hierarchical name

* COUPLING MIM BOTTOM PLATES
* The MIM model has no bottom-plate capacitance, so the met3 plate and its wire are carried here until extraction
cw_det_gate_p xdut.xdet.gate_p 0 0.4f
cw_det_gate_n xdut.xdet.gate_n 0 0.4f
cw_det_source_p xdut.xdet.source_p 0 0.4f
cw_det_source_n xdut.xdet.source_n 0 0.4f

* HOLD NODES
cw_det_peak xdut.xdet.peak 0 1f
cw_det_level xdut.xdet.level 0 1f

* OUTPUTS TO THE COMPARATOR
cw_det_vdet xdut.vdet 0 5f
cw_det_vthr xdut.vthr 0 5f

* REFERENCE LINE
cw_det_iref_diode xdut.iref_diode 0 5f
