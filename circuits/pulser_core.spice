.subckt pulser_core tp tn cs kp kn trim0 trim1 trim2 vss

* CROSS PAIR
xpair_p tp tn cs vss sg13_lv_nmos w=40u l=0.13u ng=20
xpair_n tn tp cs vss sg13_lv_nmos w=40u l=0.13u ng=20

* FIXED TANK CAPACITANCE
xfix_p tp vss cap_cmim w=10.6u l=10.6u
xfix_n tn vss cap_cmim w=10.6u l=10.6u

* TRIM BANK
xcap0_p tp bot0_p cap_cmim w=3.5u l=3.5u
xsw0_p bot0_p trim0 vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xcap0_n tn bot0_n cap_cmim w=3.5u l=3.5u
xsw0_n bot0_n trim0 vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xcap1_p tp bot1_p cap_cmim w=4.9u l=4.9u
xsw1_p bot1_p trim1 vss vss sg13_lv_nmos w=12u l=0.13u ng=6
xcap1_n tn bot1_n cap_cmim w=4.9u l=4.9u
xsw1_n bot1_n trim1 vss vss sg13_lv_nmos w=12u l=0.13u ng=6
xcap2_p tp bot2_p cap_cmim w=6.9u l=6.9u
xsw2_p bot2_p trim2 vss vss sg13_lv_nmos w=24u l=0.13u ng=12
xcap2_n tn bot2_n cap_cmim w=6.9u l=6.9u
xsw2_n bot2_n trim2 vss vss sg13_lv_nmos w=24u l=0.13u ng=12

* KICK PAIR
xkick_p tp kp vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xkick_n tn kn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
.ends pulser_core
