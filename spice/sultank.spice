* Sultank top level, with the estimated wire loads of the blocks that are not drawn yet
.subckt sultank vdd vss en band3 band2 band1 band0 vtune iref out_p out_n

* BLOCKS
xgm vdd tank_p tank_n tail vbn vss gm_cell
xind tank_p tank_n inductor
xvar tank_p tank_n vtune vvar1 vvar2 vvar3 vss varactor
xbank tank_p tank_n band0 band1 band2 band3 bank_en voff vdd vss bank
xtail iref en tail vbn vbuf vvar1 vvar2 vvar3 voff bank_en vdd vss tail
xbuf tank_p tank_n out_p out_n vbuf vdd vss buffer

* Bottom plates on inner nets (varactor x nodes, bank switch nodes, buffer gates) are not ports here,
* so their substrate capacitance is left to extraction

* WIRE LOADS, GM CELL
* tank straps to MP and MN, and the coupling MIM's bottom plate on tank_p
cw_gm_p tank_p vss 13f
cw_gm_n tank_n vss 8f
cw_gm_tail tail vss 10f

* WIRE LOADS, VARACTOR
cw_var_p tank_p vss 6f
cw_var_n tank_n vss 6f

* WIRE LOADS, BANK
* tank straps over the unit array, and the fixed MIM's bottom plate on tank_n
cw_bank_p tank_p vss 10f
cw_bank_n tank_n vss 26f

* WIRE LOADS, BUFFER
cw_buf_p tank_p vss 3f
cw_buf_n tank_n vss 3f
cw_buf_op out_p vss 15f
cw_buf_on out_n vss 15f

* WIRE LOADS, TAIL AND BIAS
cw_tail_vbn vbn vss 20f
cw_tail_vbuf vbuf vss 20f
cw_tail_voff voff vss 30f

.ends sultank
