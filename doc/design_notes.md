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

## Trim range after extraction

With the core drawn, the extracted tank nodes carried about 115 MHz more load from the per-finger junctions than the schematic and about 380 MHz more from the wiring (12.7 fF to vss a node, 7.1 fF between the nodes). At the old 9.9 um fixed MIM the midpoint of codes 3 and 4 at typ fell to 7.71 GHz (core_tune bench, extracted). The routes outside the core (core edge to the inductor and the follower gates, 10 fF a node) pull it down by another 100 MHz.

Fix: the fixed MIM is 8.7 um square in both the schematic and layout/core_sizes.py. With the routes in place, code 0 at slow reaches 8.204 GHz and code 7 at fast 7.780 GHz (core_tune bench on the extracted core in the CI run of commit 5e6a9ca, against the plan's 8.15 and 7.85 GHz).

## Tank node above 1.6 V at ff

At ff, 1.32 V and -20 C a tank node reached 1.633 V (pulse bench, schematic, first circuit), above the 1.6 V safe-operating limits of the sg13_lv model cards. The node peaks at vdd plus half the differential swing plus a common-mode ring of about 25 mV that each tail step excites in the 0.5 nH common-mode inductance of the centre-tapped tank. The 0.13 um tail mirrors also carried about 20% more current at ff and high cs than at ss, because of their short length.

Fix, in three parts:
- The reference diode in bias_gen is 0.25/0.3 um, the length of the delay line's starving devices, at the same 0.62 V at typ. The short tail and sink devices then carry less at ff and more at ss.
- The tank's centre tap is fed through a 15 ohm rsil in tank_ind (25 ohm since, see Output swing against supply). It damps the common-mode ring and drops the common mode by about 40 mV while the tail draws.
- The tail unit is 5.93 um, about 150 uA at typ.

The highest tank node at ff, 1.32 V and -20 C is now 1.538 V and at ff with worst-case passives, 1.32 V and 85 C 1.571 V (crossing runs, extracted core). The price is about 15% of output swing at slow (204 mV against 236 mV with the reference change alone, pulse bench, extracted core).

## t90 at ss and 85 C

With the first circuit, t90 was 0.929 ns at slow and 0.997 ns at ss, 1.08 V and 85 C (pulse bench, schematic). The tank barely grows before the kick, grows slowly until s8 engages, and reaches 90% of its peak only after s8 is released. At 85 C the 7-unit plateau that follows s8 sat within a few percent of the level that s8 had reached, so the peak moved out to the release of s4 and t90 jumped by about 40 ps whenever the swing changed slightly.

Fix: half1 releases s4 as well, just after s8, so the envelope peaks as s8 lets go at every corner. With the reference change above, t90 is 0.956 ns at ss, 1.08 V and 85 C (crossing runs, extracted core).

Attempts that did not recover more margin, each a pulse run at slow and at ss, 85 C on the schematic:
- Kick device doubled to 8 um: t90 0.885 and 0.930 ns, but the tank node at ff, 1.32 V and -20 C rose to 1.713 V.
- Kick started from tap 1 instead of tap 2, near the s2 edge: 0.923 ns at slow, because the 3-unit step cannot grow the ring.
- Step drivers and decoder tapers doubled: s8 moved 13 ps earlier and t90 did not change.
- Run flip-flop devices doubled: the run loop fired a second time at slow.
- Starving devices 20% wider: s8 moved 14 ps earlier, since the line is limited by its gates rather than by the starved current.
- Cross pair 60 um: 0.925 and 0.934 ns, with more swing and a higher tank node.

## Output swing against supply

Across the supply range the output swing changes by 30 to 45% at a fixed process and temperature (164 mV at ff, 1.08 V and 85 C against 220 mV at ff with worst-case passives, 1.32 V and 85 C, crossing runs, extracted core). An exploratory run with kick_drv alone on a fixed 1.2 V supply gave 193 and 197 mV at ff, 1.08 V and 85 C and at ff, 1.32 V and 85 C, so the kick's gate drive, which follows vdd, sets most of that spread. The delay line adds a process spread, because its tau follows gate delay (92 ps at fast, 147 ps at slow).

Two extremes beyond the specification's crossing list miss a limit because of this spread: the tank node reaches 1.603 V at ss, 1.32 V and -20 C, and the output peak is 141 mV at ff, 1.08 V and -20 C (crossing runs, extracted core). Both are on the pending list. A clamp of two diode-connected NMOS on each kick gate cut the swing at every corner without narrowing the spread (exploratory pulse runs on the extracted core with 8 and 20 um clamps, not kept), and a delay line starved to 0.45 of its width without load trims tracked better (tau 145 to 192 ps over the grid) but lengthened t90 at ss, 85 C to 1.08 ns. A kick drive from a level that does not follow vdd is the fix still open.

A centre-tap feed of 25 ohm in place of 15 ohm lowers the tank's common mode further while the tail draws. It brings the tank node at ss, 1.32 V and -20 C to 1.592 V and at fast to 1.566 V, and leaves the output peak at ff, 1.08 V and -20 C at 141.6 mV, while t90 at ss, 1.08 V and 85 C grows from 0.956 to 0.961 ns. With 40 ohm the node falls only to 1.585 V and t90 grows to 0.975 ns (pulse runs at those points on the extracted core, 2026-12-22). The 25 ohm feed is kept, which closes the tank-node case. The low peak at ff, 1.08 V and -20 C stays open after four attempts (two clamp sizes, the wider-starved delay line and the feed), because none of them moves the kick drive off vdd. It needs a reference or a regulated rail for the kick gates, which the architecture does not contain, so it is left for a change of the architecture with its own review.

## Both kicks when pol breaks set-up

At slow a pol edge about 0.24 ns before trig left the master of the polarity flip-flop near mid-rail, because the slave's keepers fought it through the open slave gates. Both selects read high, d2 drove both kick gates (the second one up to 458 mV) and the ring fell below 50 mV (polsweep bench, schematic, slow, first kick_drv).

Fix: a latch that trig closes, with a plain cross-coupled pair, selects through a filter that lets at most one rise, and a kick timer that runs only while a side is selected, so a late decision still kicks one side. The silent gate now stays under 25 mV over the sweep. A pol edge within a fraction of a picosecond of the new capture point still gives a late kick after s8 and an output of about 50 mV, which the pin table's set-up time excludes.

## Power-up with en high

A 100 ns supply ramp at slow with en high switched the tail steps on during the ramp (109 uA at slow and 1.29 mA at fast), and the circuit came up idle 4 to 17 ns after the ramp. With en held low through the ramp, run, the tail steps and the kick gates stayed below 0.33 V while vdd was under 0.65 V and under 0.1 mV after it, and the supply settled to 35 nA at slow and 511 nA at fast (a power-up deck run outside the benches, schematic, not kept). A power-on reset of the run loop would be needed to come up idle with en high, and vb_dly also starts discharged, so we require en low while vdd ramps instead (pin table).

## Plan budgets

The four budgets that the first circuit missed or did not measure, with the runs that close them:
- Kick width: 41 ps at fast, 54 ps at typ and 80 ps at slow before the latch change, and 46 to 89 ps after it (exploratory whole-pulser runs outside the benches, schematic core, not kept). The rows it serves hold at every corner and crossing (polarity errors 0 in the kick bench of the CI run and in the crossing runs), so the 80 ps bound is not kept as a row.
- Tau at fast: 92 ps at the fast corner and 86 ps at ff, 1.32 V and -20 C (s1 to s8 over three, exploratory pulse runs on the extracted core before the latch change, not kept). The rows that tau serves (band edges, t90, swing) hold at every crossing in doc/crossings.md.
- Follower gain: 0.37 at slow, 0.42 at typ and 0.44 at fast against the 0.45 budget (output peak over tank peak, the same exploratory runs). The output peak still holds 150 mV with margin at every corner, as the results table shows.
- Bias settling: the wake-up bench measures each line 1 ns before a trigger 0.5 us after en. At slow the lines sit within 4 mV of their settled values and the pulse reaches 186 mV (rows wakeup_vpk and wakeup_polarity).

## Planted fault lost with the drawn core

The swapped-kick fault patched the kick devices in circuits/pulser_core.spice. Once the core got its layout key, every bench simulated the extracted core instead, so the patch changed nothing and the CI run of commit 6a7660d reported that polarity_mismatch did not go from pass to fail.

Fix: the patch now swaps kp and kn where circuits/pulser.spice wires the core, which the benches still simulate, and `signoff run signoff/pulser.toml --only faults` catches it.

## Pattern bench driven by the sequencer

The first deck that ran pulse_seq through d_cosim kept the wake-up bench's tight truncation tolerance (trtol 0.1) with a 50 ps maximum step. The 0.5 us warm-up cost only about 13,000 steps, but the step fell to about 1.4 ps while the tank rang, and the run took 12.6 min at typ. Its record also failed the post-processing, because seven digits could not tell apart the sub-picosecond steps that ngspice takes after each logic event, so time stamps repeated.

Fix: the default truncation tolerance (XSPICE lowers it to 1 by itself) with the 50 ps maximum step, and twelve digits in the record. The step now sits near 2 ps during the pulses and 12 ps between them, and the run takes 7.7 min at typ. A trial run at typ with a fixed 5 ps maximum and a stand-in sequencer read the same smallest pulse (190.7 mV) and residual, in 16.5 min (scratch `signoff sim pattern` runs, 2026-12-22).

The clean-clone CI run on a loaded machine later passed the bench's 20-minute time-out at every corner (SD3 in the design review). Trials at typ, two or three at a time on an otherwise idle 8-core machine, each `signoff sim pattern` on a scratch copy:

| Change | Smallest pulse | Run time |
|---|---|---|
| none (50 ps maximum step, default reltol 1e-4) | 190.5 mV | 6 min 55 s |
| reltol 3e-4 | 186.7 mV | 5 min 3 s |
| reltol 1e-3 | 175.6 mV | 3 min 39 s |
| 100 ps maximum step | 190.6 mV | 6 min 24 s |
| 200 ps maximum step | 190.5 mV | 6 min 13 s |

A looser reltol lets gear's numerical damping eat the swing, so it is not taken. The 200 ps maximum step is kept. The points are spent where the tank rings (about 1750 a pulse at 2 to 3 ps), so the quench of the envelope half of the second phase is what will shorten the run further. Starting with en high and a short warm-up would save only about 3% more at the 200 ps step, and it would lose the first pulse after the sequencer's own warm-up, so the warm-up stays.

## Pin capacitance at the slow corner

The pin-capacitance deck needs an operating point rather than a transient, and at slow the operating point landed on the mid-rail solution of the run loop (run at 0.52 V) even with a nodeset, because the direct solve failed and gmin stepping drops the nodeset.

Fix: the deck holds run and the run flip-flop's slave at their idle levels through 10 kohm, which carry no current at the idle point. At typ and fast the capacitances agree to four digits with and without the holds, and the deck prints them only when run and win are idle.

## Model against the transistors

The first cut of the model met the agreement row with no large-signal term: the tank resonance from L of an AC run of tank_ind and C(code) of an AC run of the loaded core at the 3-unit start-up tail lies 0.8 to 1.2% below the spectral centre of the whole-pulser transient at the same code (model bench at typ, slow and fast, extracted core). The model's trim choice can differ by one code from the pulse bench's, which fires pulses, because of that offset.

Two points stay open. The envelope error against the ideal 1, 3, 7, 15 staircase is 31 to 39%, because the tank's 0.4 ns time constant smooths the 120 ps steps, which the architecture already budgets. With the PSP devices the integrated noise spectrum reads about 20% above ngspice's own total of the device contributions (319 against 266 uV at typ), while a plain RC agrees, and the bench keeps the larger figure. The polarity estimate is below 1e-4000 either way.

## Reference and bias good

The reference is a stack of six l=0.3 um devices, each of six 0.27 um fingers (2.9 um2 in all). The stack carries iref at the gate voltage of the single 0.25/0.3 um diode it replaces, so the line voltages moved by only +0.7, -1.8 and +0.3 mV at typ, slow and fast, and every mirrored device keeps its density. A single wide reference of the same area would run near 0.65 uA/um, drop the lines to about 0.39 V and starve the tail. With the area spread over the stack, the sigma of the line voltage fell from 12.5 mV to 3.1 mV, and the mirrored currents now spread by 2.7 to 4.8% a sigma against 7 to 13.7% before (30 kit mismatch samples a corner, scratch DC runs of bias_gen). On the kick bench at slow the smaller output peak spreads by 7 mV a sigma over ten samples, against 21 mV with the old diode.

A copy of sixteen 0.15/0.3 um devices in series has its gate on vb_dly, the slowest line and the one whose starving devices end run. It holds the node sense low against a 0.15/40 um PMOS pull-up, which is switched off at its supply end while en is low. A second weak pull-up charges 31 fF before ready may rise, so the lines are within a few mV of their settled values when the first trigger can fire. ready (en and bias good) replaces en at env_gen and kick_drv, where it disarms the trigger and clears run.

| Figure | typ | slow | fast |
|---|---|---|---|
| iref at which ready rises (DC, scratch runs) | 3.12 uA | 2.76 uA | 3.30 uA |
| Detector draw at 10 uA (DC, scratch runs) | 144 nA | 103 nA | 196 nA |
| ready falls after iref goes (scratch runs) | | 195 ns | 135 ns |
| ready rises after iref returns (scratch runs) | | 362 ns | 214 ns |
| First trigger that fires after iref returns (scratch runs) | 250 ns, 178 mV | 400 ns, 184 mV | 250 ns, 219 mV |

Triggers 20, 50 and 100 ns after iref returned fired nothing and left run low at every corner (scratch runs of the noiref deck). A trigger about 100 ns after iref goes, before ready has fallen, fires a weak pulse (36 mV at slow) whose run ends normally.

Design failures on the way:
- The first pull-up had its gate on enb. Its long channel filled and emptied through sense at every en edge, so sense reached 2.0 V as en fell and the off current rose from 503 to 606 nA at fast. The gate is now at vss with a minimum switch at the supply end (526 nA).
- The settling pull-up first had its 40 um gate on sense, which slowed detection to about 400 ns. A minimum PMOS switch on sense now feeds the long device.
- With that switch between the long device and the settle node, the long channel's charge emptied into settle and the delay was lost. The switch sits at the supply end.
- Without the delay, ready rose with the lines 40 to 60 mV low, and a trigger at that moment gave 160.7 mV at typ. The delay capacitor is 31 fF.
- Moving the en switch of the sense pull-up to its sense end removed a -0.8 V dip on sense at each en rise, but it emptied the pull-up's channel into sense and held ready low for about 200 ns, so it was reverted. The dip is clamped by the copy's drain junction and pulls towards the idle state.

The noiref bench does not reproduce the old design's latched run. With the old reference, vb_dly is still 0.49 V 380 ns after iref goes at slow, so run ends normally, and at fast the only failure is a 17.7 mV pulse at the first trigger (scratch run of the bench on the old bias_gen). The latch of the review needs vb_dly near vss, which the old reference reaches only after microseconds.

## Centre-tap rail, first cut not taken

A regulated rail for the tank's centre tap (the architecture, Second phase) was built and then left out of the pulser. It held about 1.10 to 1.16 V: an npn13G2 delta-Vbe core with its amplifier's tail from vb_tail and a source-follower start-up, a reference of 0.54 V flat within 3 mV from -20 to 85 C, a divider of two PMOS diodes, a symmetric amplifier into a PMOS diode that the 6 um pass mirrors about 400 to 1, and 39 pF of thick-oxide MOS capacitance with MIM above. Its figures (schematic rail, extracted core, signoff sim runs of that cut):

| Figure | Aim | typ | slow | fast |
|---|---|---|---|---|
| Phase margin, worst of 0, 1 and 45 uA loads | at least 45 degrees | 61.2 | no crossover (dropout) | 44.2 |
| Settling after en, from a discharged rail | at most 400 ns | 621 ns | 818 ns | 475 ns |
| Load regulation, idle to 45 uA | 15 to 30 mV | 101 mV | | 101 mV |
| Idle current of the whole pulser (energy bench) | at most 2 uA | 1.49 uA | | about 2.7 uA (estimate) |
| Smaller output peak of the kick bench at iref 9 uA | at least 165 mV | | 121.5 mV | |

It was not taken for these reasons:
- The bias chain needs about 150 ns and the reference another 100 to 300 ns, and the amplifier comes alive only once the reference passes about 0.35 V, so the rail charges in one rush and overshoots by 40 to 100 mV, which only leakage removes.
- With the rail in the netlist, the wake-up bench's operating point with en low at slow fell back to a transient one, so the signed-off wake-up rows could not be measured.
- The kick gate never exceeds the rail, so the kick weakened (a ring of 100 mV against 121 mV on the kick bench at slow and iref 9 uA) and the output followed it. With the rail's last cut, together with the new reference and buffer, the kick bench at fast gave an output peak of 45 to 145 mV over ten samples, which was not traced in time.
- The idle current grew about a hundredfold, which spends most of the idle row's margin.

The tank's common mode therefore still follows vdd, and the window for the swing is the one the review measured (P2-3). The rail is on the pending list. A next cut needs a start-up that charges the rail through a current limit while the reference settles, a reference current well under 0.5 uA, and a kick level that does not fall with the rail at slow.

## Output buffer headroom, first cut not taken

A reworked out_buf reached 0.217 V across the sinks at slow and 0.502 V at fast (pulse bench, extracted core): follower gates coupled through 22 um MIM and biased at vdd through 11 kohm, 56 um followers, 2.0 mA sinks straight on the outputs, the window switched by a 160 um footer in their common source, and a 115 um gate on vb_buf that returns the sinks' channel charge. Without the last part the sinks' channel charge pulled vb_buf down 72 to 82 mV and the peak at slow fell to 128 mV.

The follower gain fell from about 0.43 to 0.38, because the coupling passes 0.92 of the swing and the sinks carry 2.0 mA instead of 2.5 mA. On the kick bench at slow with iref 9 uA the smaller output peak fell from 152.3 to 134.2 mV with the new reference in place (signoff sim kick runs, extracted core), under the 150 mV of the swing rows, and at ff, 1.32 V and -20 C the pulse bench gave 157.3 mV. The sinks gain headroom only with a lower common mode from the rail, and the lost gain would need more tank load or more sink current, so the buffer stays as it was until the rail lands. The sink headroom (SD4) is on the pending list, and the pulse bench prints the lowest sink drain in the window (sink_vmin_v).

## Centre-tap rail

The tank's centre tap is fed from ct_rail, a regulated rail near 1.13 V at typ that does not follow vdd and is in dropout below about 1.15 V of supply. Its reference is an npn13G2 delta-Vbe core (1:8, 2.5 Mohm, about 20 nA a branch) whose PTAT current makes about 0.59 V across 6.6 Mohm. The amplifier compares that level with ct shifted down by one Vbe, so ct = Vbe + vpt holds within 1.11 to 1.20 V with no load over the process, passive and temperature grid at 1.2 and 1.32 V. The amplifier drives a PMOS diode with 2.5 Mohm at its source, and the 6 um pass follows it five to one. The pass reaches ct through 500 ohm, whose zero with about 40 pF on ct (four thick-oxide NMOS of 7.2 pF with nine MIM above) holds the phase margin at load. ct is discharged while en is low. The core and its reference stay on with en low (about 100 nA at typ, 265 nA at fast), and the iref range does not enter the rail.

The pulse draws 0.5 to 0.9 pC from ct within about 1 ns, which the 40 pF supplies with about 25 mV of droop. The loop's bandwidth at idle is about 50 kHz, so the rail does not recover between pulses at 50 Mpulse/s: in 32 pulses it sags by up to 154 mV at ss, 1.2 V and is 48 to 55 mV below its idle level after the burst (scratch runs of the rail with a triangular 0.88 pC load every 20 ns). The pattern bench still gives 32 good pulses at every corner.

Figures of the rail alone, schematic, `signoff sim` of rail_loop and rail_start on 2026-12-23 (design of commit a3a3968 and later, with the reference resistor at 2265 um):

| Figure | typ | slow | fast | ss, 1.32 V, -20 C |
|---|---|---|---|---|
| ct with no load | 1.138 V | 1.080 V (dropout) | 1.189 V | 1.117 V |
| ct at 45 uA | 1.076 V | 1.016 V (dropout) | 1.131 V | 1.061 V |
| Worst phase margin, 0 to 45 uA | 67.2 deg | 53.9 deg at 1.2 V | 82.4 deg | 49.8 deg |
| Distance from the final value 400 ns after en | 8.8 mV | 4.6 mV | 4.5 mV | 6.6 mV |

At ss, 1.2 V, -20 C the rail is 1.053 V at 45 uA. The first cut of this rail set the reference resistor at 2245 um, which left that point at 1.049 V, under the 1.05 V of the band, so ct was raised by 5 mV.

With the rail and the new buffer, the whole pulser draws 0.58, 0.32 and 1.90 uA idle with en high and 788 nA with en low at fast (energy and offcur benches, extracted core, `signoff sim` on 2026-12-23), against 2 uA and 1000 nA. The rail's own share is about 1.0 uA with en high and 265 nA with en low at fast, and the new buffer's window switch and the tail switches into the longer units leak about 210 nA more with en low at fast.

Design failures on the way:
- The MOS capacitors were first wired with their drain on ct and gate on vss, so only the MIM counted (about 11 pF). Droop read 75 to 94 mV a pulse and every margin and start-up figure of that period was wrong. The gates are now on ct, with 4 um channels so that the charge follows a 1 ns pulse.
- Thin-oxide MOS capacitance would leak about 1.35 nA/um2 at ff, 85 C, about 3.6 uA for the rail, so thick oxide is used.
- With the reference switched by en, the gate charge of its copy kicked the 20 nA core, and ct was still 25 mV high 1 us after en. The core and reference now stay on, and start-up goes through two stacked thick-oxide leakers from c2 to b1 (under 1 nA at ff, 85 C).
- A soft start through vpt (an RC, or a sink stealing part of its current) left ct 10 to 60 mV short at 400 ns, because vpt sits behind 6.6 Mohm. Dropped.
- A capacitor across the drive resistor gave margin but held the pass gate's large-signal swing to about 0.5 us, so start-up stalled. Removed.
- A reference at the ct level with an NMOS pair put the pair in triode at 1.2 V. The npn level shift was kept. A pnp level shift was flatter with temperature but dropped the amplifier's common mode to 0.39 V at ss, -20 C.
- Sensing ct at DC and the drive node above a few MHz removed the feed's drop, but the loop crossed 0 dB at 45 to 130 MHz with negative margin at idle. Dropped.
- Overshoot sinks (a comparator on a tap of the reference resistor, a replica-current detector) formed a second loop or engaged too late, and were not needed once the 40 pF was real.
- The first complete cut drew 2.10 uA at fast, because the PTAT bias grows about 2.4 times from typ to ff, 85 C. A 44-unit tail and a 4-unit bleed bring the whole pulser to 1.80 uA.

Left open, with figures:
- At 45 uA and 1.08 V the pass and the 500 ohm feed drop 66 mV, against about 30 mV in the plan.
- Over the whole grid of process, passives, temperature and supply the rail spans 153 mV against the band's 150 mV (scratch DC runs of the first cut), and with ct raised by 5 mV the no-load level at ff, worst-case passives, 1.32 V, 85 C is 1.209 V, over the band's 1.20 V (rail_loop at that crossing, `signoff sim` on 2026-12-23). The tank node there stays within its limit (crossing record). The +0.45 mV/K slope of Vbe + vpt is the main part.
- The PTAT bias spreads about six times from ss cold to ff hot, which ties the margin at ss to the idle current at fast and gives about 60 mV of load regulation from idle to 45 uA.

The rail is not drawn, so every rail figure is from its schematic.

## Bias good on a slow reference

The first bias-good signal held ready until a weak pull-up had charged 31 fF after the copy on vb_dly tripped. With iref ramping from 0 to 10 uA over 1 us, ready rose at 8.1 uA at slow with vb_dly 34 mV low and the first pulse was 125 mV (design review R4-2). At wake-up from en the delay did nothing either, because vb_dly starts at vdd, so sense is already low when en rises.

The missing-iref check (the copy on vb_dly and its pull-up) is kept, and ready now waits on two more parts:
- A timer: settle is charged by a copy of vb_buf, 24 devices in series at the reference's finger width (0.40 uA at every corner), mirrored into a PMOS gate capacitance. The copy only conducts once the lines are near their final value, so the timer waits for them and then runs about 0.2 us. It is cleared while en is low and cut once ready is high.
- A rate hold: 0.73 pF from vb_tail feeds a diode, and a mirror at twice the diode holds settle low while vb_tail rises faster than about 0.09 mV/ns (the end of a 1 us ramp rises at 0.14 to 0.21 mV/ns). It is armed only when sense rises after en has been high for 0.2 us, which a ramp from zero and a missing iref do and the short dip of vb_dly after en does not, and ready disarms it. Disarmed, the capacitor floats and takes no charge from vb_tail at wake-up.

Figures (`signoff sim` of noiref and iramp on 2026-12-23, extracted core):

| Figure | typ | slow | fast |
|---|---|---|---|
| iref return to ready (noiref) | 296 ns | 303 ns | 284 ns |
| Lines against settled when ready rises (noiref) | -6.4 mV | -7.0 mV | -6.1 mV |
| iref when ready rises in a 1 us ramp (iramp) | 10 uA | 10 uA | 10 uA |
| First pulse of the ramp (iramp) | 197.7 mV | 187.4 mV | 233.5 mV |

The lines reach 5 mV of their settled values only about 489 ns after en at slow with iref 9 uA, so a 5 mV aim and a first trigger 0.5 us after en cannot both hold with mismatch. ready rises with the lines 6 to 8 mV low after en (13 mV at ss, 1.08 V, 85 C), 254 to 437 ns after en at 10 uA (scratch runs), and later than 0.5 us in some mismatch samples with 9 uA (Power-up and the first trigger). After a ramp the hold lets go 0.75 to 1.06 us after iref reaches 99% of its value. With iref static at 6 uA, ready still rises and a weak pulse fires (81 mV at slow, 128 mV at fast, kick bench, before the rail was in the pulser; with the rail, 124.7 mV at slow and 155.8 mV at fast, `signoff sim kick --at iref=6e-6` on 2026-12-23).

Design failures on the way:
- A rate detector with its capacitor straight on vb_tail (0.4 pF) slowed the lines' settling at slow by 60 ns and held ready 150 ns late. The capacitor now floats until armed.
- A rate detector built as a feedback loop was slow and limited by mismatch at tens of nA. Dropped.
- A sink with its gate on vb_buf put 70 fF on the line and cost 15 ns. Removed.
- A MIM timer made slow and fast differ by 1.8 times. Gate capacitance and a copy matched to the reference's fingers track the lines instead.
- Always armed, the hold's release (0.5 to 1.3 us) broke the 0.5 us wake-up, and armed at once it caught the dip of vb_dly after en at typ. Arming waits 0.2 us after en.
- A weak keeper on settle made ready chatter as it rose. The keeper is 0.15/2 um.
- At fast, long devices leak more than minimum ones with en low, so the latch keeper and the settleb inverter are minimum devices, and the long pull-up of the arming age has its own well (5 nA at fast otherwise).
- The operating point failed with iref at zero and in one mismatch sample. tbias is parked at vdd, and the iramp deck sets a nodeset on iref.

## Output buffer on a switched common drain

The window now switches the followers' common drain through a 100/0.2 um PMOS, and the sinks sit straight on the outputs, so no switch drop comes off their headroom. The common drain carries no differential current. The followers are 125 um, which puts the output level at 0.36 V at slow and adds about 60 fF to each tank node, taken out of the fixed MIM (8.7 to 5.8 um square). Each sink is 240 fingers of 0.27/0.3 um, the finger of the reference stack, which holds the sink current and with it the follower gain over process and temperature. The port list is unchanged.

With the rail in place the follower gain is 0.450 at typ, 0.427 at slow (-5.2%) and 0.459 at fast (+2.0%), and the sinks keep 0.24 V at slow and 0.35 V at typ while the output envelope is above 10% of its peak (pulse bench, `signoff sim` on 2026-12-23, extracted core). The old buffer on the same rail gave 0.344 to 0.410 and 0.06 to 0.17 V. At ss, 1.08 V, 85 C with iref 9 uA the gain is 0.421 (-6.5%), so the 5% aim is missed at the slow end, where the 2.2 mA sinks begin to compress a 240 mV output.

Design failures on the way:
- With the sinks on the outputs, their drains step from vss to the output level as the window opens and pushed gate charge into vb_buf, which rose 38 mV and raised the sink current by 25%. A 47 fF MIM from the switch's gate, which falls at the same moment, takes the charge back (vb_buf within 7 mV during the pulse).
- A fixed MIM of 5.5 um moved slow's trim from code 2 to 3, whose lossier trim bits cost 14% of the swing at ss, 85 C. The MIM is 5.8 um.
- With a 4 um pull-down the window switch turned on 320 ps after win at ss, 85 C, after the kick, and the swing fell about 10%. It is 16 um. A three-stage driver was slower still, because win's own edge is about 250 ps there.
- The first version drew 15.64 pJ a pulse. The 240-finger sinks and a faster closing edge bring it to 14.68 pJ with the centre tap on vdd and 13.29 pJ with the rail.
- An l=0.13 window switch put the off current at 917 nA. At l=0.2 it leaks a quarter as much.
- core_tune measured the tank with the window closed, where the 125 um followers sit in triode with a much larger gate capacitance than in a pulse. It now runs the buffer as in a pulse, with the window open, the sinks biased from bias_gen and the antenna load.

## Tail units of reference fingers

Each tail unit is eighteen 0.27/0.3 um fingers, the finger of the reference stack, because in DC sweeps against the stack only that geometry tracked (1.05 to 1.09 spread at a fixed drain, against 1.13 to 1.9 for other lengths and finger widths). The unit drains step up as the switches close and lifted vb_tail by 15 mV (+10% unit current) during s8, so an inverted copy of each switch gate takes the charge back through a small MIM (tail kick cancel in env_gen).

The unit current is 172.5 uA at typ, 157.5 uA at slow (-8.7%) and 188.8 uA at fast (+9.4%), and 140.9 uA at ss, 1.08 V, 85 C with iref 9 uA (pulse bench, `signoff sim` on 2026-12-23). The remaining spread comes from the unit drain, which follows cs (0.16 V on the plateau of s8 at slow against 0.26 V at fast), because the step switch with its gate at vdd is in triode below cs of about 0.5 V (design review P4-4). A cascode on a bias that tracks the threshold would close it, and the step drivers that would carry it lie outside this change. Doubling the step switches to cut their drop shortened t8 from 185 to 120 ps with the drivers unchanged and pushed t90 at ss, 85 C to 1.002 ns, so it was reverted. A stacked unit was tried and dropped (four times the gate area, a larger kick into vb_tail). Its middle node was first named s8b, like the decoder's node, and the operating point came up with every step on.

The top step's length t8 is still set by gates (113 to 202 ps over the corners and rows) and is not controlled (design review P4-5). Nine scratch points give a tank peak of about 135 mV + 1.57 times the level at s8 on + 0.41 mV/fC times Q8, and Q8 falls as the level at s8 on rises, so holding Q8 alone would widen the spread of the peak. The level at s8 on follows the kick, which still follows vdd.

## Sink and unit readings

The pulse bench's sink_vmin_v took every sample with win above vdd/2 and so read the window's closing edge (0.3 mV at slow) instead of the 0.08 to 0.12 V the sinks held during the pulse (design review R4-4). It now reads the sinks only while the output envelope is above 10% of its peak and the window is open. The unit drain of the top step was first read over the whole step and found the dip as its switch turns on (0.06 to 0.09 V), so it is now read while the s8 current is above 90% of its peak.

## Kick from references, second attempt

The kick devices' sources were put on a 95 um mirror device on vb_tail, so that the kick current would follow the reference (scratch whole-pulser runs, schematic core, 2026-12-23). The output peak fell at every point, from 170 to 155 mV at ff, 1.08 V, -20 C, and the ratio of the largest to the smallest peak over six points grew from 1.73 to 1.82, because the mirror current is lowest exactly where the peak is lowest. The kick is left on vdd. With the first attempt (a kick header on the rail, centre-tap rail above), two attempts are recorded.

## Operating point of the rail's core

With the rail in the pulser, the operating point failed at ss, 1.32 V, -20 C with iref 11 uA and in one of thirty mismatch samples at slow (dynamic and true gmin stepping and source stepping all failed, ngspice naming the rail's npn13G2 diode). The core runs at about 20 nA through 2.5 and 6.6 Mohm, and at -20 C the Newton steps near its zero-current state found no conductance to follow. First the HBTs' self-heating was switched off (its thermal node stalled the slow model bench), which was not enough, and a nodeset on the core's nodes worked at 1.08 V but not at 1.32 V. The sign-off options first added 1 Tohm from every node to ground (rshunt). A clean-clone CI run of that design then failed once more, at typ in mismatch sample 6 of the kick bench, and `make crossings` failed at ss, worst-case passives, 1.32 V, -20 C, ngspice again naming the rail's npn13G2 diode; without the shunt sample 6 converged and the other cases failed. Over those failing decks and thirty more mismatch decks (samples 1 to 10 at typ, slow and fast, the transient's operating point only), 100 Gohm (rshunt=1e11) converged in every one, and it is now the sign-off option. It draws at most 12 pA a node at 1.2 V, a few nA over the whole pulser, which adds to the idle and off currents, the side where it costs margin. That was not the cause. `make mismatch` on that option failed at slow in sample 19, a nodeset in place of the fixture's initial condition failed in 6 of 119 decks, a plain operating point in 2, and gmin, pivoting and KLU options each failed in another. A transient from zero (ngspice's optran, 20 us) then showed the cause: the rail stayed off, ct near 0.03 to 0.15 V, at every corner but ff, 85 C. The start-up, two stacked thick-oxide devices gated by c2 into b1, gave only pA at -20 C, so below a few pA the shunts and leaks took more than the core's gain of eight returned, and the core had a second, near-zero operating point, which the operating point's gmin and source stepping followed and then lost. A start-up gated by c2 against b1 cannot separate the states over supply in any size, because c2 follows vdd and b1 follows vss: its on-state gate drive at ff, 85 C, 1.32 V (0.55 V) exceeds its off-state drive at ss, -20 C, 1.08 V (about 0.45 V). The new start-up compares currents instead: a unit copy of the core pulls sug to vdd against the off-state leak of a 1/0.13 um NMOS with its gate at vss, and sug low turns on a 0.15/2 um PMOS into b1. From zero the rail now starts at all eight points tried (tt at 27 and -20 C, ss and ff at both supply ends and -20 and 85 C), with and without the shunt, and the operating point and ct are unchanged within 1 mV; with its gate at vss over 0.5/0.5 um the pull-down lost to the copy's leak at ss, -20 C (scratch runs of ct_rail alone). The injector carries under 0.1 nA with the core on. Over the same 119 decks (every mismatch sample of the kick bench at typ, slow and fast and every crossing deck of the pulse and kick benches, the transient's operating point only) the operating point then converged in every one with the fixture's initial condition and 100 Gohm shunts.

## Pattern bench with the rail

The pattern bench took 509 s at typ alone on an idle machine with the rail, the new bias-good parts and the new buffer in the pulser, against 442 s for the design before them on the same machine the same day (`signoff sim pattern --corner typ`, 2026-12-23). The run takes 4% fewer time points (61,608 against 64,468), but each point evaluates 447 MOS devices and three HBTs instead of 364 MOS devices, 23% more. About 95% of the points fall in the 32 pulses. A truncation tolerance of 3 and the KLU solver option changed neither the points nor the time by more than 5%, and a 1 ns maximum step stopped the Icarus co-simulation on a time reversal.

## Quench, first cut (not taken)

A first quench was built in pulser_core as planned: two rppd halves of 716 ohm (w=1, l=2.5 um) in series across tp and tn with a 10 um PMOS between them at the tank's common mode, 0.55 to 0.68 mS in all when on. A NOR of run and s8 in env_gen drives its gate, so it lets go with run, 140 ps or more ahead of the kick, and takes hold 80 to 180 ps after s8 is released, and en low holds it on. The window's stretch MIM went from 3.4 to 2.0 um so that win closes 0.28 to 0.38 ns after the quenched tank is down to 10%, and the fixed MIM from 5.8 to 5.3 um for the quench's off-state load (about 9 to 10 fF a tank node in the drawn core). The drawn core with it passed drc, lvs, pex and its trim rows (8.182 GHz at code 0 at slow, 7.600 GHz at code 7 at fast, `signoff run signoff/pulser_core.toml` on 2026-12-23).

It shortened the ring-down and saved energy, but it made the spectrum worse. The left column is the extracted core without the quench (pulse bench and CI run of 2026-12-23); the right column is `signoff sim --schematic` runs of the whole pulser with the quench on 2026-12-23, except the typ mask, band and sigma, which come from a scratch deck of the extracted core with the quench added as schematic devices.

| Figure | Without the quench | With it |
|---|---|---|
| Channel 11 mask excess at typ | +5.3 dB | +9.6 dB |
| Channel 11 mask excess at fast (three rows), at ss, 1.08 V, 85 C (two rows) | | +9.5 to +10.5 dB, +7.8 to +8.2 dB |
| -10 dB band at typ | 1.76 GHz | 2.32 GHz |
| Gaussian sigma fitted to the output at typ | 0.284 ns | 0.214 ns |
| Ring-down to 10% at typ, fast | 1.73 ns, 1.64 ns | 1.35 ns, 1.21 to 1.37 ns |
| Energy at typ | 13.35 pJ | 10.53 pJ |
| t90 at ss, 1.08 V, 85 C, iref 9 uA | 0.964 ns | 0.967 ns |

The cause is the rise. The kick's ring is 52% of the peak at typ and the envelope grows at 12 to 25 /ns on the small steps, so the output rises from 10% to 90% in 0.21 ns against 0.56 ns for a Gaussian of sigma 0.33 ns. With a fall that fast as well, the pulse only gets shorter. Synthetic envelopes in Python give the same answer: after a Gaussian rise of sigma 0.33 ns, a 0.25 ns exponential fall entered abruptly exceeds the mask by 3.8 dB and one entered over 0.4 ns meets it by 2.1 dB, while the measured pulse with only its fall replaced by a Gaussian still exceeds it by 8.0 dB and with only its rise replaced by 5.2 dB. A quench released at s2 instead of with run gave +8.1 dB. So both edges must be shaped: a smaller kick, slower steps on the rising side and a quench that takes hold gradually. The first cut is kept on the branch quench-first-cut and is not in the pulser.

## Power-up and the first trigger

The pin table asked only for en low while vdd ramps and a first trigger 0.5 us after en. Neither wait held everywhere.

The rail's reference core starts by itself after power-up, but slowly. During a fast ramp sug is carried up with vdd by its own capacitance instead of being held low by the leak of xsud, so xsui injects little into b1, and c2 then falls only as the core's own current grows. vpt, behind 6.6 Mohm, follows slowly, and until it is up the amplifier holds the pass off, so en does not charge ct and ready, which does not watch the rail, can arm a trigger on a discharged rail. The rail benches started from the operating point with en low, where the core already runs, so none of them showed this start. The rail_powerup bench now ramps vdd from 0 V in 1 us with no initial condition, raises en as the ramp ends and times ct into 10 mV of its en-high operating point (`signoff sim rail_powerup` on 2026-12-23, schematic rail):

| Figure | typ | slow | fast |
|---|---|---|---|
| End of the ramp to ct within 10 mV | 12.3 us | 18.4 us | 6.8 us |
| The same over 30 mismatch samples | | 16.1 to 23.95 us, mean 19.4 us, sigma 2.3 us | |

Scratch runs of the same deck at slow with other ramps gave 18.6 us after ramps of 10 and 100 ns, 16.5 us after 10 us and 0.3 us after 100 us, where the core starts during the ramp, and 21.4 us at 1.2 V and 19.7 us at 1.32 V as the worst of 30 samples. No circuit change was made. en must stay low for 50 us after vdd reaches its range, about twice the mean + 3 sigma at slow (26.3 us), and rows rail_powerup and rail_powerup_mismatch_slow hold the bench to that wait.

ready's delay after en lengthens at 9 uA. The wakeup bench now prints ready_ns, runs to 0.6 us after en and takes the trigger's wait as a parameter. At ss, worst-case passives, -20 C, iref 9 uA and the trigger 0.6 us after en (`signoff sim wakeup --corner slow --at vdd=1.08,1.32 --at iref=9e-6 --at wait=6e-7 --samples 10` on 2026-12-23, extracted core):

| Figure | 1.08 V | 1.32 V |
|---|---|---|
| ready after en, no mismatch | 484.8 ns | 495.1 ns |
| ready after en, ten mismatch samples | 464.0 to 515.4 ns, mean + 3 sigma 541.3 ns | 484.2 to 518.1 ns, mean + 3 sigma 536.7 ns |
| Samples with ready later than 0.5 us | 3 | 6 |
| Pulse 0.6 us after en, every run | 188.8 to 213.7 mV | 200.5 to 225.1 mV |

ready arms the trigger, so a trigger at 0.5 us loses the first pulse in those samples. The pin table now asks 0.6 us, 82 ns after the latest ready and 59 ns after the larger mean + 3 sigma, and every run fired a full pulse there with no polarity error. The sequencer's default WARMUP of 100 cycles (0.5 us) is unchanged and is what the pattern bench runs at 10 uA, and the datasheet asks for 120 cycles to meet the pin table's wait.
