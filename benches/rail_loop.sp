centre-tap rail loop gain at no load, half load and 45 uA
xdut en drive sense ct vdd 0 ct_rail

vsup vdd 0 {vdd}
ven en 0 {vdd}
.param iload=0
iload ct 0 {iload}

* LOOP BREAK
* The henry closes the loop for the operating point and opens it above a few
* hertz, where the farad drives the sense input from the test source.
lbreak drive sense 1
cinject sense inject 1
vinject inject 0 dc 0 ac 1

.control
* Each analysis opens a new plot, so every figure is printed as soon as it is
* measured, and the worst case is carried from plot to plot in control variables.
* A load whose loop gain never crosses 0 dB (dropout) fails its measure and voids
* the run rather than printing a worst case.

* NO LOAD
alterparam iload=0
reset
op
let ct_v = v(ct)
echo "ct_idle_v = $&ct_v"
ac dec 20 1k 1g
let loop = -v(drive)/v(sense)
let gain = db(loop)
let phase = 180/pi*cph(loop)
meas ac ugf when gain=0 fall=1
meas ac phase_ugf find phase at=ugf
let pm = 180 + phase_ugf
echo "pm_idle_deg = $&pm"
echo "ugf_idle_hz = $&ugf"
set pm_min = "$&pm"
set ugf_min = "$&ugf"

* HALF LOAD
alterparam iload=22.5u
reset
op
let ct_v = v(ct)
echo "ct_mid_v = $&ct_v"
ac dec 20 1k 1g
let loop = -v(drive)/v(sense)
let gain = db(loop)
let phase = 180/pi*cph(loop)
meas ac ugf when gain=0 fall=1
meas ac phase_ugf find phase at=ugf
let pm = 180 + phase_ugf
echo "pm_mid_deg = $&pm"
echo "ugf_mid_hz = $&ugf"
let worst = $pm_min
if pm < worst
  set pm_min = "$&pm"
end
let worst = $ugf_min
if ugf < worst
  set ugf_min = "$&ugf"
end

* 45 UA, A PULSE EVERY 20 NS
alterparam iload=45u
reset
op
let ct_v = v(ct)
echo "ct_load_v = $&ct_v"
ac dec 20 1k 1g
let loop = -v(drive)/v(sense)
let gain = db(loop)
let phase = 180/pi*cph(loop)
meas ac ugf when gain=0 fall=1
meas ac phase_ugf find phase at=ugf
let pm = 180 + phase_ugf
echo "pm_load_deg = $&pm"
echo "ugf_load_hz = $&ugf"
let worst = $pm_min
if pm < worst
  set pm_min = "$&pm"
end
let worst = $ugf_min
if ugf < worst
  set ugf_min = "$&ugf"
end

echo "pm_min_deg = $pm_min"
echo "ugf_min_hz = $ugf_min"
.endc
.end
