.subckt tank_ind tp tn ct
* 2.0 nH differential, 10 ohm series loss in all (Q of 10 at 8 GHz)
lp tp xp 1.0n
rp xp ct 5
ln tn xn 1.0n
rn xn ct 5
.ends tank_ind
