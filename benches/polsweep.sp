pol edge swept across the trigger edge, 39 triggers
.include ../circuits/pulser.spice
.include fixture.inc

* POL EDGES
* pol toggles at every trigger. Each test edge follows an edge 0.4 ns ahead of the
* trigger before, so the captured bit is always the opposite of the new one, which
* is the slow case for set-up. The test edges step by 2 ps across the points where
* capture flips at slow, and one edge comes 0.35 ns after its trigger. Offsets are
* against the trig source edge, and the buffers skew the pins by a few tens of ps,
* so the post script measures the offsets at the pins.
* falling tests ps -204 -202 -200 -198 -196 -74 -72 -70 -68 -66
* rising tests ps -99 -97 -95 -93 -91 -44 -42 -40 -38
vpol pol_src 0 pwl(0 0 0.600n 0 0.650n {vdd} 8.796n {vdd} 8.846n 0 16.600n 0 16.650n {vdd}
+ 24.798n {vdd} 24.848n 0 32.600n 0 32.650n {vdd} 40.800n {vdd} 40.850n 0 48.600n 0 48.650n {vdd}
+ 56.802n {vdd} 56.852n 0 64.600n 0 64.650n {vdd} 72.804n {vdd} 72.854n 0 80.600n 0 80.650n {vdd}
+ 88.926n {vdd} 88.976n 0 96.600n 0 96.650n {vdd} 104.928n {vdd} 104.978n 0 112.600n 0 112.650n {vdd}
+ 120.930n {vdd} 120.980n 0 128.600n 0 128.650n {vdd} 136.932n {vdd} 136.982n 0 144.600n 0 144.650n {vdd}
+ 152.934n {vdd} 152.984n 0 161.350n 0 161.400n {vdd} 168.600n {vdd} 168.650n 0 176.901n 0 176.951n {vdd}
+ 184.600n {vdd} 184.650n 0 192.903n 0 192.953n {vdd} 200.600n {vdd} 200.650n 0 208.905n 0 208.955n {vdd}
+ 216.600n {vdd} 216.650n 0 224.907n 0 224.957n {vdd} 232.600n {vdd} 232.650n 0 240.909n 0 240.959n {vdd}
+ 248.600n {vdd} 248.650n 0 256.956n 0 257.006n {vdd} 264.600n {vdd} 264.650n 0 272.958n 0 273.008n {vdd}
+ 280.600n {vdd} 280.650n 0 288.960n 0 289.010n {vdd} 296.600n {vdd} 296.650n 0 304.962n 0 305.012n {vdd})

vtrig trig_src 0 pulse(0 {vdd} 1n 50p 50p 4n 8n)
ven en_src 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}

.control
save v(trig) v(pol) v(outp) v(outn) v(xdut.tp) v(xdut.tn) v(xdut.kp) v(xdut.kn)
tran 1p 309.5n 0 5p
let vtank = v(xdut.tp) - v(xdut.tn)
set wr_singlescale
set wr_vecnames
* Steps near the pol breakpoints fall below 1 fs, so time needs 12 digits to keep rising.
option numdgt=12
wrdata polsweep.txt v(trig) v(pol) v(outp) v(outn) v(xdut.kp) v(xdut.kn) vtank
.endc
.end
