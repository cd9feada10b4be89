first pulse 0.5 us after en rises from the off state
.include ../circuits/pulser.spice
.include fixture.inc

* The trigger waits 0.5 us after en unless a run sets wait. The record runs to
* 0.6 us after en, so ready is found even where it rises after the trigger.
.param wait=500n
ven en_src 0 pwl(0 0 10n 0 10.05n {vdd})
vtrig trig_src 0 pulse(0 {vdd} {10n + wait} 50p 50p 2n 1u)
vpol pol_src 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}

.control
save v(en) v(trig) v(pol) v(outp) v(outn) v(xdut.tp) v(xdut.tn) v(iref) v(xdut.vb_tail) v(xdut.vb_buf) v(xdut.vb_dly) v(xdut.ready)

* The step is left to the truncation error, with a tight trtol, so it stays
* near 1 ps while the tank rings and grows to 50 ps in the wait. A fixed 5 ps
* step reads the slow peak about 5% low.
option trtol=0.1
tran 1p 620.2n 0 50p

let vtank = v(xdut.tp) - v(xdut.tn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wakeup.txt v(en) v(trig) v(pol) v(outp) v(outn) vtank v(iref) v(xdut.vb_tail) v(xdut.vb_buf) v(xdut.vb_dly) v(xdut.ready)
.endc
.end
