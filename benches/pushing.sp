Sultank supply pushing bench, band 8 at 0.9 V tuning, two supplies
.include spice/inductor.spice
.include spice/sultank.spice
.include benches/divider_input.spice
* The second supply is 100 mV above the corner's, or below it where that would leave the range
.param vdd_step = {vdd + 0.1 > 1.98 ? -0.1 : 0.1}
.param vdd_other = {vdd + vdd_step}

* SUPPLIES
vsup_a vdd_a 0 {vdd}
vsup_b vdd_b 0 {vdd_other}
vdiv vdd_div 0 1.8

* ENABLE
ven_a en_drive_a 0 pwl(0 0 2n 0 2.1n {vdd})
ren_a en_drive_a en_a 50
ven_b en_drive_b 0 pwl(0 0 2n 0 2.1n {vdd_other})
ren_b en_drive_b en_b 50

* BAND 8 AND TUNING
rb3_a vdd_a band3_a 1k
rb3_b vdd_b band3_b 1k
rlow band_low 0 1k
vtn tune_drive 0 0.9
rtn tune_drive vtune 1k
ctn vtune 0 10p

* REFERENCE CURRENTS
iref_a vdd_a iref_a 50u
iref_b vdd_b iref_b 50u

* MACROS AND DIVIDER LOADS
xdut_a vdd_a 0 en_a band3_a band_low band_low band_low vtune iref_a out_p_a out_n_a sultank
xdut_b vdd_b 0 en_b band3_b band_low band_low band_low vtune iref_b out_p_b out_n_b sultank
cwpa out_p_a 0 10f
cwna out_n_a 0 10f
cwpb out_p_b 0 10f
cwnb out_n_b 0 10f
xdiv_a out_p_a out_n_a vdd_div 0 divider_input
xdiv_b out_p_b out_n_b vdd_div 0 divider_input

.control
save v(out_p_a) v(out_n_a) v(out_p_b) v(out_n_b) v(vdd_a) v(vdd_b)
tran 5p 100n 0 5p
set wr_singlescale
set wr_vecnames
wrdata pushing.dat v(out_p_a) v(out_n_a) v(out_p_b) v(out_n_b) v(vdd_a) v(vdd_b)
.endc
.end
