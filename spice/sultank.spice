* Sultank top level
.subckt sultank vdd vss en band3 band2 band1 band0 vtune iref out_p out_n atrim4 atrim3 atrim2 atrim1 atrim0 cal det_clk det_out

* BLOCKS
xgm vdd tank_p tank_n tail vbn vss gm_cell
xind tank_p tank_n inductor
xvar tank_p tank_n vtune vvar1 vvar2 vvar3 vss varactor
xbank tank_p tank_n band0 band1 band2 band3 bank_en voff vdd vss bank
xtail iref_diode en atrim4 atrim3 atrim2 atrim1 atrim0 cal tail vbn vbuf vvar1 vvar2 vvar3 voff bank_en vdd vss tail
xbuf tank_p tank_n out_p out_n vbuf vdd vss buffer

* AMPLITUDE DETECTION
xdet tank_p tank_n vdet vthr iref iref_diode vdd vss peak_detector
xcmp vdet vthr det_clk det_out vdd vss comparator

.ends sultank
