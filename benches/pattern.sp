pattern of 32 pulses at 50 Mpulse/s
.include ../circuits/pulser.spice
.include fixture.inc

* POLARITY BITS
* The two lines below are written by benches/make_pattern.py.
* bits 11011000110100101110111001100101
vpol pol_src 0 pwl(0.00n {vdd} 31.20n {vdd} 31.25n {0} 51.20n {0} 51.25n {vdd} 91.20n {vdd} 91.25n {0} 151.20n {0} 151.25n {vdd} 191.20n {vdd} 191.25n {0} 211.20n {0} 211.25n {vdd} 231.20n {vdd} 231.25n {0} 271.20n {0} 271.25n {vdd} 291.20n {vdd} 291.25n {0} 311.20n {0} 311.25n {vdd} 371.20n {vdd} 371.25n {0} 391.20n {0} 391.25n {vdd} 451.20n {vdd} 451.25n {0} 491.20n {0} 491.25n {vdd} 531.20n {vdd} 531.25n {0} 571.20n {0} 571.25n {vdd} 591.20n {vdd} 591.25n {0} 611.20n {0} 611.25n {vdd})

vtrig trig_src 0 pulse(0 {vdd} 0.2n 50p 50p 9.95n 20n)
ven en_src 0 {vdd}
* middle code 3, since the pattern judges polarity and swing, not the carrier
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}

.control
save v(trig) v(pol) v(outp) v(outn) v(xdut.tp) v(xdut.tn)
tran 1p 624n 0 5p
let vtank = v(xdut.tp) - v(xdut.tn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pattern.txt v(trig) v(pol) v(outp) v(outn) vtank
.endc
.end
