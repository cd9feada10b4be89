off current after a pulse cut short by en
.include ../circuits/pulser.spice
.include fixture.inc

* trigger at 0.2 ns, en low 0.5 ns later, en high again at 300 ns with no trigger
vtrig trig_src 0 pulse(0 {vdd} 0.2n 50p 50p 2n 1u)
vpol pol_src 0 {vdd}
ven en_src 0 pwl(0 {vdd} 0.7n {vdd} 0.75n 0 300n 0 300.05n {vdd})
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}

.control
save i(vsup) v(outp) v(outn) v(trig) v(en)
tran 1p 306n 0 5p
meas tran i_avg avg i(vsup) from=200n to=300n
let i_off_na = -i_avg*1e9
let vout = v(outp)-v(outn)
let vout_abs = abs(vout)
meas tran vout_peak max vout_abs from=300n to=306n
let spurious_mv = 1e3*vout_peak
echo "i_off_na = $&i_off_na"
echo "spurious_mv = $&spurious_mv"
.endc
.end
