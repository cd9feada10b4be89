input capacitance of trig, pol and en at the idle operating point
.include ../circuits/pulser.spice

* SUPPLIES
vsup vdd 0 {vdd}
vrefsup refsup 0 {vdd}
.param iref=10u
iref_src refsup iref {iref}

* PIN SOURCES
* The pins are driven straight from these sources, without the kit buffers of
* the other benches, so each source current is the pin's own.
vtrig trig 0 dc 0 ac 0
vpol pol 0 dc {vdd} ac 0
ven en 0 dc {vdd} ac 0
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}

* DEVICE UNDER TEST
xdut trig pol en trim2 trim1 trim0 iref outp outn vdd 0 pulser

* ANTENNA LOAD
rload outp outn 100
cload_p outp 0 50f
cload_n outn 0 50f

* IDLE STATE
* The run loop of env_gen has a mid-rail DC solution, and at slow the operating
* point lands on it even with a nodeset, since the direct solve fails and gmin
* stepping drops the nodeset. Run and slave are therefore held at their idle
* levels through 10 kohm. No current flows in these resistors at the idle
* point, and the op results below confirm that it got there.
vhold hold 0 {vdd}
rhold_run xdut.xenv.run 0 10k
rhold_slave xdut.xenv.slave hold 10k

.control
save all
op
let supply = v(vdd)
let run_v = v(xdut.xenv.run)
let win_v = v(xdut.win)
echo "idle_run_v = $&run_v"
echo "idle_win_v = $&win_v"
echo "supply_v = $&supply"

* ONE PIN AT A TIME
alter @vtrig[acmag] = 1
ac lin 1 100meg 100meg
let cin_trig_ff = imag(-i(vtrig))/(2*pi*frequency*1)*1e15
alter @vtrig[acmag] = 0
alter @vpol[acmag] = 1
ac lin 1 100meg 100meg
let cin_pol_ff = imag(-i(vpol))/(2*pi*frequency*1)*1e15
alter @vpol[acmag] = 0
alter @ven[acmag] = 1
ac lin 1 100meg 100meg
let cin_en_ff = imag(-i(ven))/(2*pi*frequency*1)*1e15

* PRINT ONLY FROM THE IDLE STATE
let trig_ff = real(ac1.cin_trig_ff)
let pol_ff = real(ac2.cin_pol_ff)
let en_ff = real(ac3.cin_en_ff)
let idle = (op1.run_v lt op1.supply/4) and (op1.win_v lt op1.supply/4)
if idle
  echo "cin_trig_ff = $&trig_ff"
  echo "cin_pol_ff = $&pol_ff"
  echo "cin_en_ff = $&en_ff"
else
  echo "pins: the operating point is not the idle state, so no capacitance is printed"
end
.endc
.end
