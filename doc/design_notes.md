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
