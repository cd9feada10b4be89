centre-tap rail start-up from a discharged output
xdut en drive drive ct vdd 0 ct_rail

vsup vdd 0 {vdd}
ven en 0 pwl(0 0 20n 0 20.05n {vdd})
.param iload=0
iload ct 0 {iload}

.control
* START-UP
* en is low at the operating point, so the discharge switch sets ct to zero.
tran 0.2n 600n 0 1n
meas tran ct_v find v(ct) at=420n
meas tran ct_peak max v(ct) from=20n to=600n
meas tran t_half when v(ct)=0.55 rise=1
let ct_start = v(ct)[0]
let supply = v(vdd)[0]
echo "ct_v = $&ct_v"
echo "ct_start_v = $&ct_start"
let half_ns = 1e9*(t_half - 20n)
echo "half_ns = $&half_ns"
set late = "$&ct_v"
set peak = "$&ct_peak"
set supply = "$&supply"

* FINAL VALUE
* The en-high operating point, with the same supply. The new analysis opens a
* new plot, so the start-up figures are carried over in control variables.
alter ven pwl = [ 0 $supply 1 $supply ]
op
let ct_final_v = v(ct)
echo "ct_final_v = $&ct_final_v"
let settle_error_mv = 1e3*abs($late - ct_final_v)
let overshoot_mv = 1e3*($peak - ct_final_v)
echo "settle_error_mv = $&settle_error_mv"
echo "overshoot_mv = $&overshoot_mv"

* 45 UA
* The average load at 50 Mpulse/s, for the band and for dropout at 1.08 V,
* where the loop gain of rail_loop never reaches 0 dB.
alterparam iload=45u
reset
alter ven pwl = [ 0 $supply 1 $supply ]
op
let ct_load_v = v(ct)
let headroom_mv = 1e3*(v(vdd) - v(ct))
echo "ct_load_v = $&ct_load_v"
echo "headroom_mv = $&headroom_mv"
.endc
.end
