.subckt out_buf tp tn win vb_buf outp outn vdd vss
* FOLLOWERS
xfp vdd tp outp vss sg13_lv_nmos w=48u l=0.13u ng=20 ; gain 0.36 at slow into 50 ohm a side, 47 fF on tp
xfn vdd tn outn vss sg13_lv_nmos w=48u l=0.13u ng=20 ; same as xfp

* WINDOW SWITCHES
xwp outp win sp vss sg13_lv_nmos w=20u l=0.13u ng=10 ; 30 fF on win, holds 2.1 mA at slow
xwn outn win sn vss sg13_lv_nmos w=20u l=0.13u ng=10 ; same as xwp

* SINKS
xkp sp vb_buf vss vss sg13_lv_nmos w=125u l=0.13u ng=50 ; 20 uA/um at the reference bias gives 2.5 mA
xkn sn vb_buf vss vss sg13_lv_nmos w=125u l=0.13u ng=50 ; same as xkp
.ends out_buf
