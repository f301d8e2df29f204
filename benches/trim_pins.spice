* Tail code pins, each through 1 kohm from the macro's supply. The reset code 20 stands unless the
* corner gives trim_code, which signoff writes again after the deck's own lines.
.param trim_code=20
bt4 trim4 0 v = ({floor(trim_code/16) - 2*floor(trim_code/32)}) * v(vdd)
bt3 trim3 0 v = ({floor(trim_code/8) - 2*floor(trim_code/16)}) * v(vdd)
bt2 trim2 0 v = ({floor(trim_code/4) - 2*floor(trim_code/8)}) * v(vdd)
bt1 trim1 0 v = ({floor(trim_code/2) - 2*floor(trim_code/4)}) * v(vdd)
bt0 trim0 0 v = ({trim_code - 2*floor(trim_code/2)}) * v(vdd)
rt4 trim4 atrim4 1k
rt3 trim3 atrim3 1k
rt2 trim2 atrim2 1k
rt1 trim1 atrim1 1k
rt0 trim0 atrim0 1k
