energy a pulse at code 3
.include ../circuits/pulser.spice
.include fixture.inc

vtrig trig_src 0 pulse(0 {vdd} 0.2n 50p 50p 2n 100n)
vpol pol_src 0 {vdd}
ven en_src 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}

.control
save i(vsup) v(trig) v(vdd)
tran 1p 30n 0 2p
meas tran t_trig when v(trig)='vdd/2' rise=1
meas tran i_before avg i(vsup) from=0 to=0.2n
meas tran i_after avg i(vsup) from=29.5n to=30n
meas tran supply avg v(vdd) from=0 to=0.2n
meas tran charge integ i(vsup) from=$&t_trig to=30n
let energy_pj = -charge*supply*1e12
let idle_ua = -i_before*1e6
let settled_ua = -i_after*1e6
echo "energy_pj = $&energy_pj"
echo "idle_ua = $&idle_ua"
echo "settled_ua = $&settled_ua"
.endc
.end
