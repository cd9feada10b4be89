pattern of 32 pulses at 50 Mpulse/s, driven by the sequencer
.include ../circuits/pulser.spice
.include fixture.inc

* SEQUENCER
* pulse_seq runs in Icarus from build/rtl (make rtl). Its outputs reach the
* pins through bridges with 50 ps edges and the kit buffers of the fixture.
* Reset ends at 12 ns, en rises on the next clock edge and the first trigger
* follows the full 100-cycle warm-up, so 32 triggers fall between 512 and 1133 ns.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pattern_seq.vvp"] delay=100p
.model clock_200m d_osc cntl_array=[-1 1] freq_array=[200meg 200meg] rise_delay=1p fall_delay=1p
.model to_logic adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p
.model to_pin dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
vreset reset_src 0 pwl(0 0 12n 0 12.05n {vdd})
aclock 0 clk clock_200m
areset [reset_src] [rst_n] to_logic
aseq [clk rst_n] [en_seq trig_seq pol_seq] sequencer
apins [en_seq trig_seq pol_seq] [en_src trig_src pol_src] to_pin

* middle code 3, since the pattern judges polarity and swing, not the carrier
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}

.control
save v(trig) v(pol) v(outp) v(outn) v(xdut.tp) v(xdut.tn)
* The maximum step only matters while the tank is quiet (warm-up and the gaps
* between pulses); while it rings the truncation error holds the step near 2 ps.
* At typ a 200 ps maximum read the same smallest pulse (190.5 mV) as 50 ps in
* about 10% less time, and a looser reltol (1e-3) lost 8% of it.
tran 1p 1145n 0 200p
let vtank = v(xdut.tp) - v(xdut.tn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata pattern.txt v(trig) v(pol) v(outp) v(outn) vtank
.endc
.end
