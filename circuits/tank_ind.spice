.subckt tank_ind tp tn ct vss
* 2.0 nH differential, 10 ohm series loss in all (Q of 10 at 8 GHz)
lp tp xp 1.0n
rp xp mid 5
ln tn xn 1.0n
rn xn mid 5

* CENTRE-TAP FEED
* The feed damps the common-mode ring that the tail steps excite and drops the
* tank's common mode while the tail draws, which keeps the ff tank node under 1.6 V.
xfeed mid ct vss rsil w=4u l=12.5u  ; 25 ohm at typ, 4 um wide for the 3 mA peak; 40 ohm cost t90 at ss and 85 C
.ends tank_ind
