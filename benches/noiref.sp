iref removed, a trigger, iref restored and a trigger after the wake-up wait
.include ../circuits/pulser.spice

* TIMING
.param t_gone=20n t_first=400n t_back=450n t_second=960n

* SUPPLIES
vsup vdd 0 {vdd}
vdrv drv 0 {vdd}
vrefsup refsup 0 {vdd}
* signoff restates a row's iref after the deck, which overrides this default
.param iref=10u
iref_src refsup iref pwl(0 {iref} {t_gone} {iref} {t_gone+1n} 0 {t_back} 0 {t_back+1n} {iref})

* INPUT DRIVERS
xdrv_trig trig trig_src drv 0 sg13g2_buf_1
xdrv_pol pol pol_src drv 0 sg13g2_buf_1
xdrv_en en en_src drv 0 sg13g2_buf_1

vtrig trig_src 0 pwl(0 0 {t_first} 0 {t_first+50p} {vdd} {t_first+2n} {vdd} {t_first+2.05n} 0
+ {t_second} 0 {t_second+50p} {vdd} {t_second+2n} {vdd} {t_second+2.05n} 0)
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
* As in the other driven benches, the operating point is steered to the idle
* state (run low), since the run loop also has a mid-rail solution.
.ic v(xdut.xenv.run)=0 v(xdut.xenv.slave)={vdd}

.control
save v(trig) v(pol) v(outp) v(outn) v(xdut.tp) v(xdut.tn) v(iref) i(vrefsup) v(xdut.ready) v(xdut.xenv.run) v(xdut.vb_tail) v(xdut.vb_buf) v(xdut.vb_dly)

* The step is left to the truncation error, as in the wake-up bench.
option trtol=0.1
tran 1p 972n 0 50p

let vtank = v(xdut.tp) - v(xdut.tn)
let iref_a = -i(vrefsup)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata noiref.txt v(trig) v(pol) v(outp) v(outn) vtank iref_a v(iref) v(xdut.ready) v(xdut.xenv.run) v(xdut.vb_tail) v(xdut.vb_buf) v(xdut.vb_dly)
.endc
.end
