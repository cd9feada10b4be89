# Design notes

Design failures met while building the pulser, each with its cause and fix. Figures are from the schematic unless a note says otherwise.

## Staircase too late for t90

The first cut of env_gen started the tail staircase 413 ps after the trigger at typ: about 100 ps from trigger to run, one tap delay to d1, and 190 to 260 ps of decoder in four gate stages. In the whole pulser (kick bench, typ, first cut) the tank envelope peaked about 1.15 ns after the trigger, so the output reached 90% of its peak envelope after about 1.08 ns, over the 1.0 ns limit, and slow would be about 40% later still.

Fix: run itself is the first tap of the decoder, so the staircase starts with run instead of one tap later, and the decoder is cut to two gate stages. The steps keep their order and symmetry. The kick still starts from tap d2, which now falls between s2 and s8.

## Mid-rail operating point of the run loop

With en high the run flip-flop, the delay line and the reset from d4 form a loop that has a mid-rail DC solution besides the idle state. ngspice found it in the first whole-pulser runs, which leaves the flip-flop metastable when the transient starts.

Fix: the bench fixture sets `.ic` on the run and slave nodes of env_gen with a non-UIC transient, which steers the operating point to the idle state and then releases it. The post scripts fail a run whose log shows the transient operating-point fallback.

## Trim bank loss

The first sizing of the trim switches (6, 12 and 24 um) took the tank from about 890 ohm to 710 ohm of parallel resistance at code 7 in an AC run of the core at typ, a 20% loss from the switches alone against the 15% budget. Doubling every switch brought the loss to about 12% and raised the off-state capacitance, which narrowed the trim range from about 1.07 GHz to 0.92 GHz. The fixed MIM was then cut from 10.6 um to 9.9 um square so that 8.0 GHz falls between codes 3 and 4 at typ again.

## Follower gain

The first out_buf (36 um followers, 17 um window switches) gave a gain of 0.34 at slow into 50 ohm a side, so a 0.46 V tank peak would have left about 155 mV at the output against the 150 mV row. The followers were widened to 48 um (about 47 fF on each tank node, taken back from the fixed MIM) and the switches to 20 um, which gives 0.37 at slow in the stand-alone follower bench.

## Kick timing across corners

The first kick driver took 168 ps at typ and 267 ps at slow from d2 to the kick, and its one-shot was 49 to 110 ps wide over the corners, because gate delays set both. The second cut starts the kick from d2 through two stages and ends it with a node discharged by a device starved on vb_dly, so the width partly follows the delay line. It still spans 49 to 91 ps (fast to slow) against the 40 to 80 ps budget, because the trip of the starved node passes through ordinary gates. The ring it leaves is proportional to |sin(pi f T)|, which is 0.75 at 91 ps and 8 GHz, and the kick bench prints the ring (kick_mv) at every corner.

## Top step too wide

After the second cut of env_gen the top step (s8) was about tau + 130 ps wide at typ and 308 ps at slow, because run was reset from the half-stage of tap 4 and the reset path (slave, then run) adds about 150 ps at typ and 200 ps at slow. The tank envelope peaks just after s8 is released, so the pulse bench at slow gave t90 = 0.986 ns against the 1.0 ns limit (schematic, pulse bench at slow, env_gen second cut).

Fix: run is reset from the half-stage of tap 3 instead, so the reset path delay stands in for the last tap delay and run stays about 4 tau wide. The fourth tap stage stays as the load of tap 3. The pulse bench then gave t90 = 0.925 ns at slow and 0.651 ns at typ, with the peak output falling from 276 mV to 226 mV at slow.

## Kick driver with a second idle state

In one of the ten mismatch samples of the kick bench at typ, the operating point came up with kn high before any trigger, so the first pulse was kicked from the start and the kick measurement found no rising edge. The drive gate gn was pulled up only through a keeper gated by kn itself and through the select, so with kn high and pol high gn had no driver at all and held kn on.

Fix: a small PMOS on each drive gate, gated by d2, holds gn and gp high whenever d2 is low. Between pulses kn and kp then have exactly one state, and the kick itself is unchanged because d2 is high for the whole kick.
