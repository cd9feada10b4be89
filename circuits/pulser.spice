.subckt pulser trig pol en trim2 trim1 trim0 iref outp outn vdd vss

xbias iref en vb_tail vb_buf vb_dly vdd vss bias_gen
xenv trig en cs win d2 vb_tail vb_dly vdd vss env_gen
xkick trig pol en d2 vb_dly kp kn vdd vss kick_drv
xcore tp tn cs kp kn trim0 trim1 trim2 vss pulser_core
xind tp tn vdd tank_ind
xbuf tp tn win vb_buf outp outn vdd vss out_buf

* ESTIMATED WIRING
* The core is not drawn yet, so its nets carry these estimates. Tank nodes
* run to the inductor pads and the follower gates, about 100 um of top metal.
cwire_tp tp vss 20f
cwire_tn tn vss 20f
cwire_cs cs vss 30f
cwire_kp kp vss 5f
cwire_kn kn vss 5f
cwire_tail vb_tail vss 10f
cwire_buf vb_buf vss 10f
cwire_dly vb_dly vss 10f
.ends pulser
