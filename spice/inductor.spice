.subckt inductor tank_p tank_n
* 3.0 nH resonates 1.418 pF at 2.44 GHz
L1 tank_p mid 3.0n
* 3.77 ohm is a Q of 12 at 2.4 GHz
R1 mid tank_n 3.77
.ends inductor
