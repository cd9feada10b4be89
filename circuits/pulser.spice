.subckt pulser trig pol en trim2 trim1 trim0 iref outp outn vdd vss

xbias iref en ready vb_tail vb_buf vb_dly vdd vss bias_gen
xenv trig ready cs win d2 vb_tail vb_dly vdd vss env_gen
xkick trig pol ready d2 vb_dly kp kn vdd vss kick_drv
xcore tp tn cs kp kn trim0 trim1 trim2 vss pulser_core
xrail en ctd ctd ct vdd vss ct_rail
xind tp tn ct vss tank_ind
xbuf tp tn win vb_buf outp outn vdd vss out_buf

* ESTIMATED WIRING
* The drawn core carries its own wiring. These are the routes outside it: tank
* nodes from the core's edge to the inductor and the follower gates (about
* 60 um of top metal), cs to the tail steps, the kick gates and the bias lines.
cwire_tp tp vss 10f
cwire_tn tn vss 10f
cwire_cs cs vss 10f
cwire_kp kp vss 3f
cwire_kn kn vss 3f
cwire_tail vb_tail vss 10f
cwire_buf vb_buf vss 10f
cwire_dly vb_dly vss 10f
.ends pulser
