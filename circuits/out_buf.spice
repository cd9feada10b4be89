.subckt out_buf tp tn win vb_buf outp outn vdd vss
* WINDOW
* The window switches the followers' common drain rather than the sinks, so the
* sinks sit on the outputs and keep the whole output level as headroom. The
* common drain carries no differential current.
xwinn head win vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ; trips low on the slow win edge, outputs settle before the kick at slow
xwinp head win vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 ; closes the header fast, the sinks draw 4.5 mA until it does
xhead drain head vdd vdd sg13_lv_pmos w=100u l=0.2u ng=20 ; l=0.2 leaks a quarter of l=0.13 with en low at fast
* The sink drains step from vss to the output level as the window opens and push
* gate charge into vb_buf, which raised the sink current by 25%. head falls by
* vdd at the same moment and takes the charge back.
xcancel vb_buf head cap_cmim w=5.5u l=5.5u ; 47 fF, vb_buf within 7 mV of idle during the pulse

* FOLLOWERS
xfp drain tp outp vss sg13_lv_nmos w=125u l=0.13u ng=50 ; 19 uA/um, output 0.36 V at slow, adds about 60 fF to tp, taken from the fixed MIM
xfn drain tn outn vss sg13_lv_nmos w=125u l=0.13u ng=50 ; same as xfp

* SINKS
* Fingers of 0.27/0.3 um, the finger of the reference stack, hold the sink
* current and with it the follower gain over process and temperature.
xkp outp vb_buf vss vss sg13_lv_nmos w=64.8u l=0.3u ng=240 ; 2.4 mA at typ and 2.2 mA at slow during the pulse
xkn outn vb_buf vss vss sg13_lv_nmos w=64.8u l=0.3u ng=240 ; same as xkp
.ends out_buf
