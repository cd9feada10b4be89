# Design notes

Design failures met while building the pulser, each with its cause and fix. Figures are from the schematic unless a note says otherwise.

## Staircase too late for t90

The first cut of env_gen started the tail staircase 413 ps after the trigger at typ: about 100 ps from trigger to run, one tap delay to d1, and 190 to 260 ps of decoder in four gate stages. In the whole pulser (kick bench, typ, first cut) the tank envelope peaked about 1.15 ns after the trigger, so the output reached 90% of its peak envelope after about 1.08 ns, over the 1.0 ns limit, and slow would be about 40% later still.

Fix: run itself is the first tap of the decoder, so the staircase starts with run instead of one tap later, and the decoder is cut to two gate stages. The steps keep their order and symmetry. The kick still starts from tap d2, which now falls between s2 and s8.

## Mid-rail operating point of the run loop

With en high the run flip-flop, the delay line and the reset from d4 form a loop that has a mid-rail DC solution besides the idle state. ngspice found it in the first whole-pulser runs, which leaves the flip-flop metastable when the transient starts.

Fix: the bench fixture sets `.ic` on the run and slave nodes of env_gen with a non-UIC transient, which steers the operating point to the idle state and then releases it. The post scripts fail a run whose log shows the transient operating-point fallback.
