core tank resonance at every trim code, 3-unit tail, next stage attached
.include ../circuits/tank_ind.spice
.include ../circuits/out_buf.spice
.include ../circuits/bias_gen.spice

.param code=0
vsup vdd 0 {vdd}
xcore tp tn cs 0 0 trim0 trim1 trim2 0 pulser_core
xind tp tn vdd 0 tank_ind

* NEXT STAGE AS IN A PULSE
* The window is open and the sinks are biased, because the followers' gate
* capacitance with the window closed is far from the one the tank sees.
vrefsup refsup 0 {vdd}
iref_src refsup iref 10u
xbias iref vdd ready vb_tail vb_buf vb_dly vdd 0 bias_gen
xbuf tp tn vdd vb_buf outp outn vdd 0 out_buf
rload outp outn 100
cload_p outp 0 50f
cload_n outn 0 50f
croute_p tp 0 10f
croute_n tn 0 10f
itail cs 0 480u
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*floor(code/4)}
iac tp tn dc 0 ac 1

.control
foreach c 0 1 2 3 4 5 6 7
  alterparam code=$c
  reset
  ac lin 2001 6g 10g
  let z = mag(v(tp)-v(tn))
  let zmax = vecmax(z)
  let f_ghz = vecmax(real(frequency)*(z ge zmax))/1e9
  echo "f_code{$c}_ghz = $&f_ghz"
end
.endc
.end
