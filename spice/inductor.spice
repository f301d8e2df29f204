.subckt inductor tank_p tank_n
* 3.0 nH resonates 1.418 pF at 2.44 GHz
L1 tank_p mid 3.0n
R1 mid tank_n {inductor_r}
.ends inductor

* 3.77 ohm is a Q of 12 at 2.4 GHz. A corner of make qspread gives its own inductor_r.
.param inductor_r=3.77
