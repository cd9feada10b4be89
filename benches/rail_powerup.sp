centre-tap rail start from a supply ramp
xdut en drive drive ct vdd 0 ct_rail

* Both sources start at their final values for the en-high operating point and
* are switched to the power-up sequence before the transient.
vsup vdd 0 pwl(0 {vdd} 1 {vdd})
ven en 0 pwl(0 {vdd} 1 {vdd})

.control
* LEVEL
op
let ct_level_v = v(ct)
let supply = v(vdd)
set level = "$&ct_level_v"
set supply = "$&supply"

* POWER-UP
* vdd ramps from 0 V in 1 us with en low, and en rises as the ramp ends. uic
* starts every node at 0 V, so the reference core has to start by itself.
alter vsup pwl = [ 0 0 1u $supply 1 $supply ]
alter ven pwl = [ 0 0 1u 0 1.00005u $supply 1 $supply ]
tran 10n 70u 0 20n uic

let ct_level = 0*v(ct) + $level
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata rail_powerup.txt v(vdd) v(en) v(ct) ct_level
.endc
.end
