Sultank operating point against supply, band 8 at 0.9 V tuning
.include spice/gm_cell.spice
.include spice/varactor.spice
.include spice/bank.spice
.include spice/tail.spice
.include spice/buffer.spice
.include spice/peak_detector.spice
.include spice/comparator.spice
.include spice/inductor.spice
.include spice/sultank.spice

* SUPPLY
* vdrop lowers the supply from the corner's vdd, and every input that follows vdd is tied to it
vsup supply 0 {vdd}
vdrop vdd supply 0
ren vdd en 50
rb3 vdd band3 1k
rb2 band2 0 1k
rb1 band1 0 1k
rb0 band0 0 1k
vtn tune_drive 0 0.9
rtn tune_drive vtune 1k
iref vdd iref 50u
riref vdd iref 10meg

* TRIM PINS
* The reset code 20 unless the corner gives trim_code, with cal and det_clk low, each through 1 kohm,
* and det_out into a logic input
.include benches/trim_pins.spice
rcal cal 0 1k
rdetclk det_clk 0 1k
cdetout det_out 0 5f

xdut vdd 0 en band3 band2 band1 band0 vtune iref out_p out_n atrim4 atrim3 atrim2 atrim1 atrim0 cal det_clk det_out sultank

.control
save v(xdut.xind.mid) v(xdut.tank_n)
* About half the points need gmin stepping, so the sweep takes 10 mV steps. The knee is
* interpolated between points and moved by 0.02 mV against 5 mV steps at tt.
dc vdrop 0 -0.8 -0.01
let stack = (v(xdut.xind.mid) - v(xdut.tank_n))/3.77
let nominal = stack[0]
meas dc knee when stack=0.95*nominal fall=1
let stack_ma = nominal*1000
let headroom_mv = -knee*1000
print stack_ma
print headroom_mv
.endc
.end
