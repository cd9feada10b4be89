kicked pulse pair, one of each polarity
.include ../circuits/pulser.spice
.include fixture.inc

vtrig trig_src 0 pulse(0 {vdd} 0.2n 50p 50p 9.95n 20n)
vpol pol_src 0 pwl(0 {vdd} 11.2n {vdd} 11.25n 0)
ven en_src 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}

.control
save v(trig) v(pol) v(outp) v(outn) v(xdut.tp) v(xdut.tn) v(xdut.kp) v(xdut.kn)
tran 1p 24n 0 5p
let vtank = v(xdut.tp) - v(xdut.tn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata kick.txt v(trig) v(pol) v(outp) v(outn) v(xdut.kp) v(xdut.kn) vtank v(xdut.tp) v(xdut.tn)
.endc
.end
