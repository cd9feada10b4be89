Design review
=============

The plan of the pulser was reviewed before design work, from the requirements and the plan alone, by reading and hand calculation. A second reading of the plan added one case on the kick timing (R2-1), and the first whole-pulser runs changed the architecture in two places, which are reviewed here as well (A1 and A2). The first whole circuit was then reviewed from its netlists, benches and CI waveforms, a clean-clone run and short probe runs of bad inputs and mode changes (FC1 to FC8). Closing those findings changed the architecture in three more places (A3 to A5). Each finding is kept with its failing case, its severity, the fix taken into the design, and the test or run that covers it. The status column says whether that test or run exists in the project now or comes with a later part.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR1
     - The first node budget put 8.0 GHz at the top of the trim range. At ss with worst-case MIM (+10%) code 0 gave 7.69 GHz, and the drift allowance then fell below 7.6 GHz.
     - serious
     - Tank of 2.0 nH and about 396 fF a node centred between codes 3 and 4, LSB near 13.5 fF a node.
     - The pulse bench prints trim_code at every corner. The core's own rows trim_reach_high and trim_reach_low hold code 0 at 8.15 GHz or more and code 7 at 7.85 GHz or less at every corner on the extracted core. The crossing runs print the code chosen at each crossing.
     - covered now
   * - DR2
     - The swing was budgeted from the steady state, but the tank envelope time constant (about 0.4 ns) spans more than three 120 ps steps, so the staircase reached about a third of that swing.
     - serious
     - Swing budgeted from the growth-limited staircase response. Unit step 160 uA, peak 2.4 mA, pair commutating from the 3-unit step.
     - pulse bench (vpk_mv at every corner), vpk_slow, function_typ, function.
     - covered now
   * - DR3
     - A 60 ps kick is close to half a period, and its own lobe is smaller than the following lobes of opposite sign, so a first-lobe polarity read inverts every pulse and hides a swapped kick.
     - serious
     - Kick 40 to 80 ps, after s2 and before s8, at least 100 mV left on the tank. Polarity judged by correlation against the first pol-high pulse, whose absolute sign is its first tank lobe above 5% of its peak.
     - kick bench over ten mismatch samples (polarity_mismatch), the planted swapped-kick fault, and measurement tests with a reference of each sign.
     - covered now
   * - DR4
     - With en low the starving gates went to vss and tap outputs floated, which drove the decoder into crowbar current. Dropping en mid-pulse left run set, and raising it again sent an untriggered pulse.
     - serious
     - en into env_gen and kick_drv, clearing run and blocking the one-shot. With en low vb_dly goes to vdd and vb_tail, vb_buf to vss.
     - offcur bench (i_off_na, spurious_mv) and the project row on spurious output after en returns.
     - covered now
   * - DR5
     - Benches that waited 0.5 us for the bias and a trim search of nine pulses a corner needed about 10 CPU hours.
     - serious
     - Benches start from a converged operating point with en high. The trim search estimates every code by AC and fires only codes next to the estimate. 5 ps maximum step outside the spectrum record. The pattern bench, now driven by pulse_seq, starts with en low and runs the full 100-cycle warm-up, which costs little because its step may grow to 50 ps while the tank is quiet.
     - CI wall time recorded in the README, pattern bench time per corner.
     - covered now
   * - DR6
     - The residual before each trigger was taken at the outputs, which the window gates off, so it read zero even with a step stuck on.
     - minor
     - Residual and its reference peak taken on the tank, v(tp) - v(tn).
     - pattern bench post-processing, and a measurement test with a known residual.
     - covered now
   * - DR7
     - The model mixed a differential inductance with a single-ended capacitance and missed the frequency by 29%.
     - minor
     - L and C both differential, C taken at a named bias.
     - model_agreement row at every corner (model bench, which takes L from an AC run of tank_ind and C(code) from an AC run of the loaded core, both differential, at the 3-unit start-up tail).
     - covered now
   * - DR8
     - An iref source returned to the vdd node would add its 10 uA to the off current.
     - minor
     - iref comes from its own bench supply, and only the vdd source is counted.
     - offcur and energy benches.
     - covered now
   * - DR9
     - The three corners pair slow with cold and fast with hot, so ss with worst-case passives at 1.08 V and 85 C, and passives against transistors, are never simulated.
     - serious
     - Crossing runs of the pulse and kick benches outside CI before the corners are closed.
     - The crossing runs (`make crossings`, doc/crossings.md), and the rows t90_slow_hot and tank_voltage_fast_cold for the crossings that bind.
     - covered now
   * - R2-1
     - The kick driver had no link to the delay line, so plain gates timed the kick while iref set tau. With gate delay doubling from fast to slow, the kick could start after s8 engages at slow, or before s2 at fast.
     - serious
     - Tap d2 is a port of env_gen and an input of kick_drv, and its rising edge starts the one-shot, so the kick follows tau at every corner. kick_drv also takes vb_dly, and a node starved on it ends the kick. The kick lands 75 ps after d2 at typ and 122 ps at slow, between s2 and s8 (stand-alone kick_drv bench).
     - kick bench at every corner and over mismatch, and the pulse bench's t90.
     - covered now
   * - A1
     - The staircase of the plan starts one tap after run, and with a decoder of several gate stages it started 413 ps after the trigger at typ, which put t90 at about 1.08 ns (schematic, first whole-pulser kick run).
     - serious
     - run itself is the first tap of the decoder (s1 on while run or d3, s2 while d1 or d2, s4 while d1 and d2, s8 while run and d3), and the decoder has two stages after each tap. The steps keep their order and symmetry.
     - pulse bench (t90 at every corner).
     - covered now
   * - A2
     - run was reset from tap 4, and the reset path added about 150 ps at typ, so the top step was tau + 130 ps wide and t90 at slow came to 0.986 ns against 1.0 ns.
     - serious
     - run is reset from the half-stage of tap 3, so the reset path stands in for the last tap and run stays about 4 tau wide. The fourth tap stage remains as the load of tap 3.
     - pulse bench (t90 at every corner), pattern bench.
     - covered now
   * - FC1
     - t90 was 0.929 ns at slow and 0.997 ns at ss, 1.08 V and 85 C on the schematic. At 85 C the 7-unit plateau after s8 sat at the level s8 had reached, so the peak moved to the release of s4 and t90 jumped by about 40 ps with small changes of swing.
     - serious
     - half1 releases s4 just after s8 (A3), so the envelope peaks as s8 lets go, and the reference change of A4 gives more tail current at ss. Kick size, kick timing, decoder drivers, starving width and pair width were tried and are recorded in the design notes.
     - pulse bench at every corner on the extracted core, and row t90_slow_hot at ss, 1.08 V and 85 C.
     - covered now
   * - FC2
     - At ff, 1.32 V and -20 C a tank node reached about 1.63 V, above the 1.6 V safe-operating limits of the sg13_lv model cards for the kick pair, the cross pair and the follower gates.
     - serious
     - Reference diode with the starving devices' length (A4), tail unit of 5.93 um, and a centre-tap feed that damps the common-mode ring (A5), 15 ohm at first and 25 ohm since the crossing runs. The pulse bench prints the highest tank-node voltage as tank_vmax_v.
     - rows tank_voltage at every corner and tank_voltage_fast_cold, extracted core; crossing runs.
     - covered now
   * - FC3
     - In a clean clone with a fresh Python and an empty HOME, make test stopped with "No module named 'numpy'".
     - serious
     - requirements.txt lists the Python packages. make builds a virtual environment under build/venv from it before the main job, the tests and the layout, and .ci/run goes through the same targets.
     - a clean-clone run with a fresh Python and an empty HOME before each landing.
     - covered now
   * - FC4
     - Nothing measured the pin table's wait from en to the first trigger.
     - moderate
     - The wake-up bench starts from the settled off state, raises en through the input buffer and fires a pol-high pulse 0.5 us later. It also prints each bias line's error against its settled value.
     - rows wakeup_vpk and wakeup_polarity at slow. The pattern bench also starts with en low, so its first pulse follows the sequencer's 0.5 us warm-up at every corner (rows function and function_typ).
     - covered now
   * - FC5
     - polarity_mismatch sampled typ only, and the kick is weakest at slow.
     - moderate
     - The kick bench also runs ten mismatch samples at slow, with kick_mv printed beside the error count.
     - row polarity_mismatch_slow.
     - covered now
   * - FC6
     - At slow a pol edge shortly before the trig edge left the master of the polarity flip-flop near mid-rail, so both selects read high, d2 drove both kick gates (the second up to 458 mV at slow) and the kicks cancelled.
     - serious
     - Polarity latch closed by trig with a plain cross-coupled pair, selects through a filter that lets at most one rise, and a kick timer that runs only while a side is selected, so a late decision still kicks exactly one side.
     - polsweep bench at slow, rows kick_exclusive and kick_silent_gate.
     - covered now
   * - FC7
     - A supply ramp with en high switched the tail steps and both kick gates on and drew 40 to 130 uA for about 100 ns.
     - minor
     - No circuit change. The pin table requires en low while vdd ramps. A power-up run at slow and fast with en low during a 100 ns ramp showed run, the steps and the kick gates staying below threshold, and the supply settling to the off current.
     - the pin table, and the power-up run recorded in the design notes.
     - covered now
   * - FC8
     - Four plan budgets were missed or not measured (kick width, tau at fast, follower gain, bias settling) while their rows passed.
     - minor
     - Each budget is met or shown harmless by the crossing runs and the sign-off run, as the design notes record.
     - crossing runs, wake-up bench, design notes.
     - covered now
   * - A3
     - (architecture change) s4 was released by tap 1, about 125 ps after s8 at slow, which left the 7-unit plateau of FC1.
     - serious
     - half1 releases s4 as well, just after s8. The steps are still released in the order 8, 4, 2, 1.
     - pulse bench at every corner and the crossing runs.
     - covered now
   * - A4
     - (architecture change) The 0.13 um reference diode made the 0.3 um starving devices and the 0.13 um tail and sink devices track the corners differently, with 20% more tail current at ff.
     - serious
     - The reference diode is 0.25/0.3 um at the same 0.62 V at typ.
     - pulse bench at every corner and the crossing runs.
     - covered now
   * - A5
     - (architecture change) The tank's common mode rang at each tail step and added about 25 mV to the highest tank node.
     - serious
     - The centre tap is fed through a 15 ohm rsil (25 ohm since the crossing runs), which damps the ring and lowers the common mode by about 40 mV while the tail draws. tank_ind takes vss for the resistor's substrate.
     - rows tank_voltage and tank_voltage_fast_cold.
     - covered now

Second phase: swing held by design
----------------------------------

The signed-off design was reviewed from the CI run's own netlists, with short runs at shifted iref, shifted reference Vth, kit mismatch samples and a loaded machine (SD1 to SD7). The plan for the second phase was then reviewed by hand calculation (P2-1 to P2-5). The change that came out of it for the swing (a regulated centre-tap rail, the kick header on that rail, a reference of repeated units, a bias-good signal and a reworked output buffer) was reviewed once more before design work, by reading the circuits and plan, hand calculation and scratch runs of single kit devices at the corners (R1 to R12). P2-1 and P2-4 belong to the envelope half of the second phase, which is not built yet, and they stay on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - SD1
     - Every bias line hung on one 0.25/0.3 um reference diode (0.075 um2, sigma Vth near 14 mV) carrying 10 uA. With its Vth 3 sigma low the output peak at ss, 1.08 V, -20 C was 132 mV, and six mismatch samples spread it over 182 to 227 mV.
     - serious
     - A reference of repeated unit devices of larger area in bias_gen, mirrored at the same densities (P2-2 sets the budget).
     - rows swing_slow_mismatch and tank_fast_mismatch (ten samples each), the thirty-sample record (`make mismatch`).
     - covered now
   * - SD2
     - The swing followed iref and vdd: 150.0 mV at ss, 1.08 V, -20 C with iref 8 uA, a tank node of 1.605 V at ff with iref 12 uA and 1.647 V at ss, 1.32 V, -20 C.
     - serious
     - iref 9 to 11 uA in the operating conditions and a reference of repeated units (SD1). The centre tap and the kick header on a regulated rail (P2-3) are not built yet.
     - rows swing_slow_iref_low, tank_fast_iref_high and tank_slow_high_supply_iref_high, and `make crossings` with every process at both supply ends and iref 9 and 11 uA.
     - covered; the centre tap is on ct_rail, and the tank node at ss, 1.32 V, -20 C with iref 11 uA is 1.333 V (kick bench)
   * - SD3
     - The clean-clone CI run on a busy machine ended SIGNOFF FAIL because the pattern bench, about 8 minutes a corner when idle, passed its 20-minute time-out.
     - serious
     - A 200 ps maximum step while the tank is quiet. Trials of looser tolerances lost up to 8% of the swing and were not taken (design notes, pattern bench).
     - the pattern bench's time a corner and the CI wall time in the README.
     - partly: 6.2 min at typ on a nearly idle machine, 7.3 min at slow and fast at a load near 5, against a third of the 20-minute time-out (6.7 min), so it stays on the pending list (pattern_bench_time)
   * - SD4
     - At slow the output sinks ran in triode for the whole window (sink drain 0 to 0.115 V), and the pulse bench read 0.013 V at typ as well.
     - moderate
     - Follower gates coupled through MIM and biased at vdd, and the window switched in the sinks' common source (R1). A first cut met the headroom but lost follower gain (design notes, output buffer headroom), so it waits for the rail.
     - the pulse bench prints sink_vmin_v at every corner and crossing.
     - covered (sink_vmin_v 0.24 V at slow with the buffer on a switched common drain)
   * - SD5
     - With iref missing the first trigger latched run and win, and later triggers were lost.
     - moderate
     - A bias-good signal on vb_dly gates env_gen and kick_drv (P2-5, R8).
     - the noiref bench, rows noiref_untriggered and noiref_triggered.
     - covered now
   * - SD6
     - The envelope falls at the tank's own rate, so the spectrum stands 4.3 to 6.7 dB above the HRP channel 11 mask in its -18 dBr zone.
     - moderate
     - A quench that damps the tank as the steps are released (envelope half of the second phase).
     - the mask, envelope-error and ring-down rows of the envelope half; the pulse bench now prints the channel 11 figures (mask excess +5.29 dB at typ).
     - open, on the pending list; a first quench made the mask excess worse (+9.6 dB at typ) and is not in the pulser (design notes, quench first cut)
   * - SD7
     - Trigger-to-pulse latency moves by about one carrier period when vdd steps from 1.2 to 1.08 V at typ.
     - minor
     - The latency and its supply and temperature coefficients are stated in the datasheet.
     - the pulse bench prints latency_ns, and `make crossings` runs typ at both supply ends and both temperature ends.
     - covered now
   * - P2-1
     - The plan judged the envelope against the 1, 3, 7, 15 staircase and sized the quench at 4 mS, which gives a 79 ps fall and a band far wider than the channel 11 mask allows.
     - serious
     - Envelope judged against a Gaussian of sigma near 0.33 ns, quench near 0.6 mS.
     - rows of the envelope half; the pulse bench prints gauss_error_pct (11.5% at typ).
     - open, on the pending list; a 0.55 to 0.68 mS quench alone narrowed the fitted sigma from 0.284 to 0.214 ns, because the rise is too fast (design notes, quench first cut)
   * - P2-2
     - A 2 um2 reference at 10 uA gives 6.6 to 7.8% a sigma of mirrored current, not 2%, and a 2% reference would need about 0.6 mA.
     - serious
     - The mirror budgeted at 6 to 8% a sigma, with the window widened by the rail (P2-3).
     - the mismatch rows and the thirty-sample record.
     - covered now
   * - P2-3
     - With the common mode at vdd the window for the swing is a ratio of 1.215 at 1.32 V, against 1.222 for iref alone.
     - serious
     - The centre tap on a rail near 1.1 V that does not follow vdd, in dropout at 1.08 V (R2). A first cut was built and not taken (design notes, centre-tap rail).
     - row tank_slow_high_supply_iref_high, and rows on the rail's phase margin and start-up with the rail.
     - covered (ct_rail and its rows)
   * - P2-4
     - A PMOS quench with its gate at vss conducts in proportion to vdd - Vtp, so the fall would follow process and vdd again.
     - serious
     - Quench conductance from two kit resistors in series across the tank, with the switch at their midpoint.
     - rows of the envelope half.
     - open, on the pending list; the first cut used this topology (rppd halves, a 10 um PMOS at the common mode) and was not taken (design notes, quench first cut)
   * - P2-5
     - With iref missing a trigger latched run, and when iref returned a pulse went out untriggered.
     - serious
     - Bias good gates arm and clears run.
     - the noiref bench and its two rows.
     - covered now

The review of the change for the swing, made apart from its design and before design work (R1 to R12):

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The follower sources sit at 0.21 to 0.36 V with the gate at 1.0 V (forced 2.5 mA, single-device runs), so no resizing of switches and sinks leaves 0.2 V across the sinks at slow.
     - serious
     - Follower gates coupled through MIM and biased near vdd, the series switch removed.
     - pulse bench sink_vmin_v, output peak at every corner.
     - taken in another form: sinks on the outputs and the window in the followers' common drain (sink_vmin_v 0.24 V at slow)
   * - R2
     - A Vth-tracking reference scaled to 1.0 V at typ spreads the rail over 0.74 to 1.24 V (two-diode stack at 1 uA, single-device runs), which hands back the window at ss, 1.32 V, -20 C and starves the buffer and kick at ff, 85 C.
     - serious
     - A flat rail near 1.10 V inside 1.05 to 1.20 V, with designed dropout at 1.08 V.
     - a rail bench printing vct at every corner and crossing.
     - covered by a delta-Vbe rail, 1.08 to 1.19 V at the corners (rail_level rows); 1.209 V at ff, worst-case passives, 1.32 V, 85 C (pending, rail_band_crossings)
   * - R3
     - An output-pole-dominant loop with a high-gain amplifier is stable at idle and has about 6 degrees at the 40 uA burst load (hand estimate).
     - serious
     - Pass-gate pole above the crossover at full load, loop gain of about 3 to 6.
     - loop bench at 0, 1 and 45 uA at every corner.
     - covered (worst 49.8 degrees at ss, 1.32 V, -20 C, rail_phase_margin_slow)
   * - R4
     - An NMOS pair with a PMOS mirror has about 40 mV across its input device at ss, 1.08 V, -20 C, and a mirror-load output only pulls the pass gate to about 0.6 V.
     - serious
     - Divided rail against a reference near 0.5 V, symmetric amplifier.
     - rail bench at ss, 1.08 V, -20 C with 45 uA.
     - taken in the first cut
   * - R5
     - A kick gate at the rail is about 24% weaker at 1.0 V than at 1.08 V (kick device runs), so the peak at ff, 1.08 V, -20 C falls further.
     - serious
     - A wider kick pair, or the 1.10 V dropout rail.
     - kick bench over mismatch at slow, pulse bench at ff, 1.08 V, -20 C.
     - seen in the first cut, kick left on vdd (kick_from_references)
   * - R6
     - The rail can charge to near vdd when en rises and only leakage pulls it back, so the first pulse can see the old tank node.
     - moderate
     - Current-limited start-up, defined pass gate while the bias settles.
     - start-up row, wake-up tank node at 1.32 V.
     - covered (at most 8.8 mV from the final value 400 ns after en, rail_settling)
   * - R7
     - A thin-oxide decoupling capacitor leaks 1.9 uA at ff, 85 C for 30 pF, which breaks the idle budget with the amplifier and reference.
     - moderate
     - Thick-oxide MOS capacitor with MIM above, an idle budget.
     - energy bench idle_ua.
     - covered (thick-oxide MOS with MIM above, idle current 1.90 uA at fast)
   * - R8
     - A bias-good copy on the iref node recovers about 0.1 us ahead of the lines, so a trigger in that gap latches run on a starved line again.
     - moderate
     - Sense on vb_dly, pull-up gated by en, a slow sense node.
     - noiref bench, iref restored 20 to 100 ns before a trigger.
     - covered now
   * - R9
     - The rail moves between idle and a 50 Mpulse/s burst, so the first and last pulses of a burst differ.
     - moderate
     - None beyond the loop design.
     - the pattern bench prints the rail before each trigger.
     - partly: the pattern bench holds 32 good pulses at every corner, but the rail sags by up to 154 mV over a burst (scratch runs) and the pattern bench does not print it
   * - R10
     - Every new branch adds off current unless en gates it.
     - minor
     - Gate every branch by en.
     - offcur bench.
     - covered now (526 nA at fast with the new bias_gen)
   * - R11
     - The bias-good logic adds gate load on en, and a loop break needs no product port.
     - minor
     - Re-run the pin rows.
     - pins bench.
     - covered now (en 7.8 fF at fast)
   * - R12
     - The rail's reference needs its own unit devices.
     - minor
     - As stated.
     - thirty-sample record.
     - the rail's reference is its own HBT core, not the NMOS stack; no mismatch record of the rail alone was made

Second phase: the swing's window
--------------------------------

The landing of the reference and the bias-good signal was reviewed from its CI run's decks and records (R4-1 to R4-5), and the revised swing plan was reviewed by hand (P3-1 to P3-7). The change that answers them (a centre-tap rail with its own reference, a buffer on a switched common drain, tail units of the reference's fingers, a ready that waits for the lines) was reviewed once more before design work, apart from its design, by hand calculation with the gm/ID tables and single-device runs at the corners (P4-1 to P4-7). Figures in the status column are from `signoff sim` runs of 2026-12-23 on the extracted core, and from the crossing and thirty-sample records where these are named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R4-1
     - The peak is set by growth and by the top step's charge, not by the tail's current limit. Q8 spans 249 to 468 fC and the output is 144.5 mV at ff, best-case passives, 1.08 V, -20 C.
     - serious
     - The centre tap on a rail, the follower gain held, the units of the reference's fingers and the amplitude set for margin. Q8 itself is not controlled (P4-5).
     - The pulse bench prints unit_ua, t8_ps, q8_fc and level_s8_mv. Row vpk_fast_low_cold. The crossing record's peak ratio.
     - row covered (249.0 mV in the crossing record); the ratio goal of 1.3 is not met, 1.57 (pending, swing_ratio)
   * - R4-2
     - A 0 to 10 uA iref ramp over 1 us raised ready at 8.1 uA at slow and the first pulse was 125.3 mV.
     - serious
     - ready waits on a delay timed by a copy of vb_buf and is held while vb_tail still rises after iref was missing.
     - The iramp bench and rows iramp_first_pulse, iramp_polarity, iramp_untriggered and iramp_ready_iref at slow and fast.
     - covered (ready at 10 uA, first pulse 229.5 mV at slow)
   * - R4-3
     - A static iref of 8 uA gave 140 mV at slow with ready high.
     - moderate
     - The datasheet states the pulse outside 9 to 11 uA. The peak still follows iref, so a weak pulse fires at 6 uA.
     - Kick bench at 6 uA on the final design (smaller peak 124.7 mV at slow, 155.8 mV at fast, `signoff sim kick --at iref=6e-6`), stated in the datasheet.
     - stated; not fixed (pending, iref_below_range)
   * - R4-4
     - sink_vmin_v read the window's closing edge, not the sinks during the pulse.
     - moderate
     - Read while the output envelope is above 10% of its peak and the window is open.
     - Tests with a record whose window closes after the pulse and one that closes inside it.
     - covered
   * - R4-5
     - With en toggled while iref was missing, ready rose 485.7 ns after iref returned at slow.
     - minor
     - The datasheet gives the worst delay over the cases run.
     - The noiref bench prints ready_delay_ns.
     - covered (307 ns in the bench, 431 ns in the en-toggled scratch case)
   * - P3-1
     - The follower gain ran from 0.366 to 0.438 with the sinks in triode.
     - serious
     - Sinks on the outputs, followers on a switched common drain, sinks of reference fingers.
     - The pulse bench prints follower_gain and sink_vmin_v at every corner and crossing.
     - sinks covered (0.24 V at slow); gain -5.5% at slow and -6.9% at ss, -20 C, iref 9 uA against 5% (crossing record) (pending, follower_gain_spread)
   * - P3-2
     - With the centre tap on vdd the window for A was 53 to 69 mV.
     - serious
     - ct_rail, 1.13 V at typ, in dropout at 1.08 V.
     - Rows rail_phase_margin, rail_phase_margin_slow, rail_level_idle and _load with their slow rows, rail_settling, rail_settling_slow_high, tank_slow_high_supply_iref_high, wakeup_vpk, idle_current at every corner.
     - covered
   * - P3-3
     - A ramp-timed Q8 would follow its MIM's corner while the trim pulls the tank back.
     - serious
     - No ramp is used.
     - Q8 printed at the passive crossings of the crossing record.
     - covered by the record
   * - P3-4
     - Q8 is 0.88 to 0.93 of 15 I_unit t8, and the gate-limited paths move it.
     - serious
     - Q8 measured as the integral of the tail current while s8 is on.
     - The pulse bench's q8_fc, with tests.
     - covered
   * - P3-5
     - At ss, 1.08 V, -20 C the unit and its switch have about 0.25 V.
     - serious
     - Units of the reference's fingers; the switch stays on vdd (P4-4).
     - The pulse bench prints unit_ua and unit_drain_min_v.
     - printed; the 10% goal is missed (pending, unit_current_spread)
   * - P3-6
     - A fixed kick charge over 60 ps rings in proportion to iref.
     - moderate
     - Not built. A kick source on a mirror of the tail was tried and widened the spread of the peak (design notes).
     - The kick bench at 9 and 11 uA.
     - open (pending, kick_from_references)
   * - P3-7
     - Intervals timed from the reference lengthen at 9 uA, and t90 at ss, 1.08 V, 85 C had 3.8% of margin.
     - moderate
     - A row.
     - Row t90_slow_hot_iref_low.
     - covered (0.964 ns)
   * - P4-1
     - A rail referred to v(iref) through a divider spans 0.95 to 1.25 V, because v(iref) follows the NMOS threshold over a ratio of 1.31.
     - serious
     - A delta-Vbe reference on npn13G2, ct = Vbe + a PTAT level.
     - Rows rail_level_idle, rail_level_load and their slow rows.
     - covered at the corners; 1.209 V at ff, worst-case passives, 1.32 V, 85 C and up to 1.271 V over thirty mismatch samples at fast miss the 1.20 V band (pending, rail_band_crossings)
   * - P4-2
     - Charging 40 pF at 150 uA takes 293 to 407 ns, the pass cannot sink, and a 10 mV overshoot drains only after 800 ns.
     - serious
     - The loop charges ct through the pass and a 500 ohm feed whose drop shows the target early, and ct is discharged with en low.
     - Rows rail_settling and rail_settling_slow_high.
     - covered (at most 8.8 mV at 400 ns)
   * - P4-3
     - A higher trip of the copy follows vdd: 1.76 to 4.88 uA today, and 10.7 uA at ss, 1.32 V, -20 C after a 2.2 times larger ratio.
     - serious
     - The level trip is kept as the missing-iref detector, and ready waits on the timer and the rate hold.
     - Rows iramp_ready_iref and swing_slow_iref_low (ready high at 9 uA).
     - covered
   * - P4-4
     - The step switch with its gate at vdd is in triode below cs of about 0.5 V, so an l=0.3 unit loses about 13% to its drain voltage at slow.
     - serious
     - Not fixed. A cascode on a threshold-tracking bias needs the step drivers changed.
     - unit_ua and unit_drain_min_v at every corner and crossing.
     - open (pending, unit_current_spread)
   * - P4-5
     - Nothing controls t8 (113 to 202 ps), so Q8 spreads and the peak ratio stays above 1.3.
     - serious
     - Not built. The level at s8 on anticorrelates with Q8 and follows the kick, so a ramp-timed s8 alone would widen the spread.
     - t8_ps and q8_fc at every corner and crossing, the crossing record's peak ratio.
     - open (pending, swing_ratio)
   * - P4-6
     - A 48 um follower leaves 0.15 to 0.21 V on the sinks at the trough of a 165 mV pulse at ss, 1.08 V, -20 C.
     - moderate
     - 125 um followers, no switch under the sinks, the fixed MIM reduced by the followers' capacitance.
     - sink_vmin_v at every corner and crossing, trim codes in the crossing record, the core's trim rows.
     - covered
   * - P4-7
     - The architecture's energy goal at typ is 12.5 pJ, not 14.89 pJ.
     - minor
     - The 12.5 pJ goal belongs to the envelope half, with its shorter window.
     - The energy bench at typ.
     - 13.29 pJ at typ (envelope half still open)
   * - PU1
     - ct discharged up to 24 us after a fast power-up; ready after 0.5 us at 9 uA in mismatch samples.
     - moderate
     - en low 50 us after power-up; first trigger 0.6 us after en.
     - Rows rail_powerup and rail_powerup_mismatch_slow; ready_ns over mismatch.
     - covered
