* SUPPLIES
vsup vdd 0 {vdd}
vdrv drv 0 {vdd}
vrefsup refsup 0 {vdd}
* signoff restates a row's iref after the deck, which overrides this default
.param iref=10u
iref_src refsup iref {iref}

* INPUT DRIVERS
xdrv_trig trig trig_src drv 0 sg13g2_buf_1
xdrv_pol pol pol_src drv 0 sg13g2_buf_1
xdrv_en en en_src drv 0 sg13g2_buf_1

* DEVICE UNDER TEST
xdut trig pol en trim2 trim1 trim0 iref outp outn vdd 0 pulser

* ANTENNA LOAD
rload outp outn 100
cload_p outp 0 50f
cload_n outn 0 50f

* INITIAL STATE
* The run loop of env_gen has a mid-rail DC solution, so the operating point
* is steered to the idle state (run low) before the transient starts.
.ic v(xdut.xenv.run)=0 v(xdut.xenv.slave)={vdd}
