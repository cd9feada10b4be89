.subckt pulser_core tp tn cs kp kn trim0 trim1 trim2 vss

* CROSS PAIR
xpair_p tp tn cs vss sg13_lv_nmos w=40u l=0.13u ng=20 ; gm/ID 15 at the 3-unit step, gm/2 near 1.8/Rp
xpair_n tn tp cs vss sg13_lv_nmos w=40u l=0.13u ng=20 ; same as xpair_p, 30 uA/um at the 15-unit peak

* FIXED TANK CAPACITANCE
xfix_p tp vss cap_cmim w=5.8u l=5.8u ; 51 fF, centres the trim range with the drawn wiring, the routes outside the core and 125 um followers
xfix_n tn vss cap_cmim w=5.8u l=5.8u ; same as xfix_p

* TRIM BANK
* Each bit is a MIM to a switch on vss. Switches (0.66 ohm mm at typ) are sized so that
* code 7 costs about 12% of Rp, and an off switch leaves its plate near vss.
xcap0_p tp bot0_p cap_cmim w=3.5u l=3.5u ; 19 fF, LSB of about 130 MHz
xsw0_p bot0_p trim0 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 ; 55 ohm on at typ
xcap0_n tn bot0_n cap_cmim w=3.5u l=3.5u ; same as xcap0_p
xsw0_n bot0_n trim0 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 ; same as xsw0_p
xcap1_p tp bot1_p cap_cmim w=4.9u l=4.9u ; 37 fF, two LSB
xsw1_p bot1_p trim1 vss vss sg13_lv_nmos w=24u l=0.13u ng=12 ; 28 ohm on at typ
xcap1_n tn bot1_n cap_cmim w=4.9u l=4.9u ; same as xcap1_p
xsw1_n bot1_n trim1 vss vss sg13_lv_nmos w=24u l=0.13u ng=12 ; same as xsw1_p
xcap2_p tp bot2_p cap_cmim w=6.9u l=6.9u ; 72 fF, four LSB
xsw2_p bot2_p trim2 vss vss sg13_lv_nmos w=48u l=0.13u ng=24 ; 14 ohm on at typ
xcap2_n tn bot2_n cap_cmim w=6.9u l=6.9u ; same as xcap2_p
xsw2_n bot2_n trim2 vss vss sg13_lv_nmos w=48u l=0.13u ng=24 ; same as xsw2_p

* KICK PAIR
xkick_p tp kp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; about 2.5 mA for 60 ps, a ring well over 100 mV
xkick_n tn kn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; same as xkick_p
.ends pulser_core
