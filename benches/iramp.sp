iref ramped from zero with en high and a trigger every 100 ns
.include ../circuits/pulser.spice

* TIMING
.param t_ramp=20n t_rise=1u t_first=50n t_period=100n

* SUPPLIES
vsup vdd 0 {vdd}
vdrv drv 0 {vdd}
vrefsup refsup 0 {vdd}
* signoff restates a row's iref after the deck, which overrides this default
.param iref=10u
iref_src refsup iref pwl(0 0 {t_ramp} 0 {t_ramp+t_rise} {iref})

* INPUT DRIVERS
xdrv_trig trig trig_src drv 0 sg13g2_buf_1
xdrv_pol pol pol_src drv 0 sg13g2_buf_1
xdrv_en en en_src drv 0 sg13g2_buf_1

vtrig trig_src 0 pulse(0 {vdd} {t_first} 50p 50p 2n {t_period})
vpol pol_src 0 {vdd}
ven en_src 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}

* DEVICE UNDER TEST
xdut trig pol en trim2 trim1 trim0 iref outp outn vdd 0 pulser

* ANTENNA LOAD
rload outp outn 100
cload_p outp 0 50f
cload_n outn 0 50f

* INITIAL STATE
* The run loop is steered to the idle state as in the other driven benches. With
* no current in iref its node is held only by leakage, and the hint keeps the
* operating point from wandering off at some corners.
.nodeset v(iref)=0.1
.ic v(xdut.xenv.run)=0 v(xdut.xenv.slave)={vdd}

.control
save v(trig) v(pol) v(outp) v(outn) v(xdut.tp) v(xdut.tn) v(iref) i(vrefsup) v(xdut.ready) v(xdut.vb_tail) v(xdut.vb_buf) v(xdut.vb_dly)

* The step is left to the truncation error while the tank rings, and the long
* wait for ready is taken at up to 500 ps.
option trtol=0.1
tran 1p 2360n 0 500p

let vtank = v(xdut.tp) - v(xdut.tn)
let iref_a = -i(vrefsup)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata iramp.txt v(trig) v(pol) v(outp) v(outn) vtank iref_a v(iref) v(xdut.ready) v(xdut.vb_tail) v(xdut.vb_buf) v(xdut.vb_dly)
.endc
.end
