# LC pulse oscillator for impulse radio (IHP SG13G2)

This IP produces bi-phase 8 GHz pulses for the transmitter of an impulse-radio sensor node. An LC tank sets the carrier, so the centre frequency follows the tank rather than inverter delays, and a three-bit capacitor bank trims it once per process corner. A trigger edge starts an NMOS cross-coupled oscillator from a known state. A four-step binary-weighted tail current shapes a Gaussian-like envelope, and a kick on one tank node, chosen by the polarity bit latched at the trigger, sets the phase. The tank's centre tap sits on its own regulated rail near 1.13 V, so the tank's common mode does not follow vdd. Source followers carry the tank to a 100 ohm differential antenna. Between pulses only the bias mirror and the rail's reference and amplifier conduct, and with the enable low only the rail's 20 nA reference core does.

```
 trig ──┬────────────► kick_drv ──kp,kn──┐        tank_ind (2.0 nH diff, Q 10, centre tap on ct)
 pol ───┼────────────►  (pol latch,      │           │            │        ▲ ct
        │                one-shot)       │  ┌────────tp──────────tn────────┐ │
        │                   ▲ d2         └──┤  pulser_core                 │ ct_rail (delta-Vbe
        └──► env_gen ───────┘          cs ──┤  cross pair, 3-bit trim bank ├── trim2..0   reference, amplifier,
             (run flip-flop, 4-tap         │  fixed MIM, kick pair        │             pass, 40 pF; en)
              starved delay line,          └────────tp──────────tn────────┘
              1-2-4-8 tail steps)                   │            │
 en ──► bias_gen ── vb_tail, vb_buf, vb_dly ──► out_buf (followers on a switched drain, ──► outp, outn ──[100 ohm]
 iref ─┘  (stacked reference,  win (from env_gen) ──┘   sinks of reference fingers)
           bias good: ready arms env_gen and kick_drv)
```
## Results

The core (cross pair, trim bank, kick pair) is drawn and extracted, capacitance only, and every whole-pulser bench simulates that extracted core with the other blocks as schematics. Their wiring outside the core keeps estimated loads. The rail's own benches (rail_loop, rail_start) simulate ct_rail alone as a schematic. The figures come from the clean-clone CI run of commit 19870db on 2026-12-23 with an empty HOME on an 8-core machine, which ended SIGNOFF PASS for both configurations with all 55 rows met and every planted fault caught. Later commits change documents, tests and the datasheet table script only. The trim code is chosen at the corner's process, 1.2 V and 27 C, and then held at the corner's own supply and temperature. The crossing column gives the worst of the five crossings that the specification's ranges call for (doc/crossings.md, `make crossings` at commit f902401, whose circuits are those of 19870db), and the margin column the distance from the limit at the worst corner, crossing or mismatch sample.

| Row | Limit | typ | slow | fast | Worst crossing | Margin |
|---|---|---|---|---|---|---|
| Trim code chosen | not 0 or 7 | 3 | 2 | 4 | 2 to 5 | one code each side |
| Centre frequency after trim (extracted) | 7.6 to 8.4 GHz | 7.983 | 8.021 | 8.003 | 7.921 to 8.026 | 0.32 GHz |
| -10 dB band (extracted) | within 6 to 10 GHz | 7.10 to 8.86 | 7.24 to 8.80 | 7.10 to 8.90 | 7.05 to 8.89 | 1.05 GHz |
| -10 dB bandwidth (extracted) | at least 0.5 GHz | 1.76 | 1.56 | 1.80 | 1.57 | 1.06 GHz |
| Differential peak output (extracted) | at least 150 mV at slow | 229.9 | 241.6 | 235.9 | 199.7 | 61% at slow, 33% at the worst crossing |
| Trigger to 90% of peak envelope (extracted) | at most 1.0 ns | 0.641 | 0.937 | 0.527 | 0.959 | 3.6% (0.964 ns at iref 9 uA) |
| Trigger to 50% of the output envelope (extracted) | | 0.561 | 0.822 | 0.437 | 0.858 | |
| Highest tank node (extracted, project row) | at most 1.6 V | 1.363 | 1.321 | 1.405 | 1.400 | 142 mV (1.458 V over ten mismatch samples at fast) |
| Energy a pulse | at most 30 pJ at typ | 13.35 | | | | 56% |
| Off current, en low | at most 1000 nA at fast | | | 791 | | 21% |
| Idle current, en high (project rows) | at most 2 uA | 0.586 | 0.323 | 1.901 | | 5% at fast |
| Polarity errors, 32-pulse pattern from pulse_seq | 0 | 0 | 0 | 0 | | |
| Good pulses of that pattern | 32 | 32 | 32 | 32 | | |
| Smallest pulse of that pattern | | 223.5 mV | 218.2 mV | 238.9 mV | | |
| Tank residual before each trigger | at most 10% | 1e-6 % | 4e-7 % | 3e-6 % | | |
| Polarity errors, 10 mismatch samples (project rows) | 0 | 0 | 0 | | 0 (no mismatch) | |
| Smaller peak of a kicked pair, 10 mismatch samples at slow (extracted, project row) | at least 150 mV | | 192.2 to 218.2 | | | 28% |
| Highest tank node of a kicked pair, 10 mismatch samples at fast (extracted, project row) | at most 1.6 V | | | 1.270 to 1.458 | | 142 mV |
| Smaller peak of a kicked pair at slow, iref 9 uA (extracted, project row) | at least 150 mV | | 191.4 | | | 28% |
| Highest tank node of a kicked pair, iref 11 uA (extracted, project rows) | at most 1.6 V | | 1.345 at 1.32 V | 1.405 | | 195 mV |
| Peak at ff, best-case passives, 1.08 V, -20 C (extracted, project row) | at least 150 mV | | | 249.0 | | 66% |
| t90 at ss, 1.08 V, 85 C, iref 9 uA (extracted, project row) | at most 1.0 ns | | 0.964 | | | 3.6% |
| Pulses with iref removed and restored, untriggered / triggered (project rows) | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | | |
| First pulse while iref ramps 0 to 10 uA over 1 us (project rows) | at least 150 mV, 0 polarity errors, 0 untriggered | | 235.7, 0, 0 | 247.0, 0, 0 | | 57% |
| iref when ready rises in that ramp (project rows) | at least 9.9 uA | | 10.0 | 10.0 | | |
| Centre-tap rail phase margin, idle to 45 uA (schematic rail, project rows) | at least 45 degrees | 67.8 | 54.4 at 1.2 V, 50.1 at 1.32 V | 82.1 | | 5.1 degrees |
| Centre-tap rail, idle / 45 uA (schematic rail, project rows) | 1.05 to 1.20 V | 1.141 / 1.079 | 1.120 / 1.058 at 1.2 V, 1.123 / 1.066 at 1.32 V | 1.185 / 1.126 | | 8 mV |
| Rail 400 ns after en against its final value (schematic rail, project rows) | at most 10 mV | 8.76 | 4.26, 7.13 at 1.32 V | 4.52 | | 1.2 mV |
| Rail within 10 mV after a 1 us power-up ramp, en rising at its end (schematic rail, project rows, clean-clone CI run of eadedda) | at most 50 us | 12.3 | 18.4, at most 23.95 over 30 mismatch samples | 6.8 | | 26 us |
| Model against transistors, trimmed fc (model) | at most 3% | 0.79 | 0.94 | 0.96 | | 2.0 points |
| Average power at 1 Mpulse/s (model, stretch) | at most 40 uW | 26.0 | 22.9 | 32.6 | | 19% |
| Sequencer bench failures, unknowns after reset | 0 | 0, 0 | | | | |
| Sequencer route violations, setup and hold slack slow / fast (5% derate) | 0, at least 0 ns | 0; 2.79 / 3.51 ns; 0.099 / 0.153 ns | | | | 99 ps of hold |
| First pulse 0.5 us after en (project row) | at least 150 mV at slow | | 227.7 | | | 52% |
| Kick gates not exactly one over a pol sweep (project row) | 0 at slow | | 0 | | | |
| Silent kick gate over that sweep (project row) | at most 180 mV at slow | | 25.4 | | | |
| Output after en returns (project row) | at most 15 mV | | | 3e-6 mV | | |
| Input capacitance of trig, pol, en (project rows) | at most 20 fF | 11.6, 6.0, 13.6 | 11.4, 5.8, 12.7 | 11.8, 6.2, 14.5 | | 27% on en at fast |

The swing now has its window. The tank's centre tap sits on ct_rail near 1.13 V instead of vdd, the followers run on a switched common drain with sinks of the reference's fingers, and the tail units are made of the reference's fingers. Over the crossing record (`make crossings`, doc/crossings.md, design of commit f902401) the output peak spans 182.3 to 285.5 mV and the highest tank node is 1.409 V, so every crossing and iref end keeps at least 165 mV and at most 1.56 V; the ratio of the largest to the smallest peak is 1.57, against the design's goal of 1.3, which is not met. The thirty-sample record (`make mismatch`, doc/mismatch.md, same design) gives a mean - 3 sigma of 181.2 mV for the smaller kicked peak at slow (aim at least 150 mV, smallest sample 191.0 mV) and a mean + 3 sigma of 1.546 V for the tank node at fast (aim at most 1.6 V, largest sample 1.488 V), so both aims are met. The follower gain (0.420 to 0.470 against 0.451 at typ) and the tail unit current (141 to 205 uA against 173 uA) miss their goals of 5% and 10%, and the kick's charge still comes from vdd; these, the rail's band at one passive crossing and over mismatch, a weaker pulse below 9 uA of iref, the envelope's quench and the pattern bench's time are on the pending list with their figures.

The tank-node row holds the sg13_lv model cards' 1.6 V safe-operating limits, which sign-off does not check.

The pattern rows run the pulser from the sequencer itself. pulse_seq runs in Icarus inside ngspice (d_cosim), its en, trig and pol reach the pins through 50 ps bridges and kit buffer cells, and the run starts with en low, waits the 100-cycle warm-up and fires 32 pulses at 50 Mpulse/s with PRBS-7 polarity.

The model (model/pulser_model.py) takes its parameters from block simulations at each corner and is compared with a whole-pulser pulse at its own trim code. Its stretch figures are in the datasheet, and `make model-sweep` records its sweep over pulse rate and temperature in doc/model_sweep.md. The datasheet is doc/datasheet.md.

The pulse at each corner (waveform and energy spectrum, from the sign-off run of commit 19870db):

![pulse at each corner](doc/pulse_corners.png)

The drawn core (build/layout/pulser_core.gds, 2198.5 um2 as `signoff run signoff/pulser_core.toml` reports it, from `make layout`; picture from `klayout -zz -r layout/snapshot.py`):

![drawn core](doc/layout_core.png)

## Running it

The main job fires one pulse at the typical corner, after the trim search, and prints its figures. It also draws that pulse and its spectrum into build/pulse/.

    make pulse

The tests (measurement code, bench helpers, the model's equations, gm/ID tables) run with

    make test

Both commands first build a Python virtual environment under build/venv from requirements.txt (numpy, scipy, matplotlib, pytest and gdstk), and `make pulse` also draws the core. The project further needs `ngspice` (45, with its Icarus bridge ivlng), the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout, Magic, Netgen, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and `signoff`, the sign-off tool installed on the design machines. `signoff run signoff/pulser.toml` runs every bench at the typical, slow and fast corners, at the crossings and iref values that have rows, and with mismatch, runs the sequencer's bench and flow, plants the faults, and holds each figure to the specification. It needs `make layout` and `make rtl` first (`make signoff` does all three). `signoff run signoff/pulser_core.toml` checks the drawn core (DRC, LVS, extraction and its own rows). The last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN would mean that everything that failed is listed in signoff/pending, which CI prints. CI (`.ci/run`) runs `make test`, `make layout` and `make rtl`, prints the pending list and runs `signoff run` on each configuration in signoff/.

Outside CI, `make crossings` runs the pulse and kick benches at the crossings and rewrites doc/crossings.md, `make model-sweep` runs the model bench at three temperatures a corner and rewrites doc/model_sweep.md, and `make plots` redraws the datasheet figures and its electrical table from the last full sign-off run.

CI (`.ci/run`) in a clean clone of commit 19870db with an empty HOME took 1539 s and ended SIGNOFF PASS for both configurations, against an aim of 30 minutes, and a later one of commit 8cd1b20, which adds the channel 11 figures to the pulse bench, took 1415 s and ended the same way; the pulser's spec check took 1175 s and its planted faults 280 s. A clean-clone run of commit eadedda, which adds the power-up rows and the wake-up bench's ready time, took 1740 s and ended SIGNOFF PASS for both configurations with 57 of 57 rows met (spec check 1272 s, planted faults 380 s). Benches that take more than two minutes a run, each on one thread, from that run with every core busy and from single runs on a nearly idle machine:

| Bench | CI run, cores busy | Nearly idle |
|---|---|---|
| pattern, a corner | 10.4 to 11.6 min | 8.5 min at typ |
| polsweep at slow | 7.6 min | |
| offcur at fast | 6.1 min | |
| pulse, a corner and crossing | 3.3 to 4.1 min | |
| iramp, a corner | 2.9 to 4.0 min | |
| model, a corner | 2.7 to 3.1 min | |
| noiref, a corner | 2.3 to 2.6 min | |
| wakeup at slow | | 2.4 min |

The pattern bench's time-out is 20 minutes, and it does not stay within a third of that even alone on an idle machine, so it is on the pending list with its figure. The other benches stay within a third of their time-outs (20 minutes for pulse and model, 15 for iramp, the tool's 30 for the rest).

## Blocks

| Block | File | Contents |
|---|---|---|
| pulser_core | circuits/pulser_core.spice | cross-coupled pair, fixed MIM, 3-bit trim bank, kick pair |
| tank_ind | circuits/tank_ind.spice | lumped 2.0 nH differential inductor, 10 ohm loss, centre tap fed from ct through a 25 ohm rsil |
| ct_rail | circuits/ct_rail.spice | centre-tap rail: delta-Vbe reference on npn13G2 with a current-comparing start-up, error amplifier, PMOS pass, 40 pF on ct, discharged with en low |
| env_gen | circuits/env_gen.spice | run flip-flop, starved delay line, step decoder, tail steps of reference-finger units with gate-charge cancel, buffer window |
| kick_drv | circuits/kick_drv.spice | polarity latch closed by trig, filtered side select, one-shot from tap d2 |
| bias_gen | circuits/bias_gen.spice | stacked reference on iref (2.9 um2), gated and decoupled bias lines, bias-good detector on vb_dly, a delay timed by a copy of vb_buf and a hold while vb_tail still rises, which together make ready |
| out_buf | circuits/out_buf.spice | 125 um NMOS followers whose common drain a PMOS header switches with win, sinks of reference fingers, a 47 fF cancel of the header's gate charge |
| pulser | circuits/pulser.spice | top level, wiring and the estimated loads of the routes outside the core |
| pulse_seq | rtl/pulse_seq.sv | sequencer: en, warm-up, trig at a selectable rate, pol from PRBS-7 or a handshake |
| model | model/pulser_model.py | tank resonance, trim choice, envelope, polarity estimate and average power |
| drawn core | layout/pulser_core.py | gdstk script placing the kit's PCells: common-centroid cross pair with dummies, mirrored trim bank and kick pair, tank nodes on upper metal |

| Pin | Direction | Function |
|---|---|---|
| trig | input | rising edge fires one pulse, width at least 1 ns |
| pol | input | polarity, set up 0.3 ns before and held 0.3 ns after the trig rising edge |
| en | input | high biases the circuit, first trigger at least 0.6 us after en rises, held low while vdd ramps and for at least 50 us after |
| trim2..trim0 | input | static trim code, code 0 is the highest frequency |
| iref | input | 10 uA reference current (9 to 11 uA), sunk into the pin |
| outp, outn | output | differential pulse into a 100 ohm antenna |
| vdd, vss | supply | 1.08 to 1.32 V |

Devices are sized from gm/ID tables that `make gmid` generates into build/gmid/ (sizing/gmid.py sweeps sg13_lv_nmos and sg13_lv_pmos at the three sign-off corners).

## Benches

| Bench | Kind | Figures |
|---|---|---|
| pulse | command, benches/pulse.py | trim_code, fc_ghz, f_low_ghz, f_high_ghz, bw_ghz, vpk_mv, t90_ns, tank_vmax_v, latency_ns (trigger to 50% of the output envelope), sink_vmin_v (lowest sink drain while the output envelope is above 10% of its peak), follower_gain, unit_ua, t8_ps, q8_fc (tail charge while the top step is on), level_s8_mv, unit_drain_min_v, and the channel 11 figures corr_peak, corr_lobe_ns and corr_side_max (normalised correlation with the HRP reference pulse), mask_excess_db and mask_worst_ghz (energy spectrum against the transmit mask), gauss_error_pct and gauss_sigma_ns (output envelope against a Gaussian fitted in time and peak), ringdown_ns (trigger to the tank's last crossing of 10% of its peak) |
| energy | deck, benches/energy.sp | energy_pj, idle_ua, settled_ua |
| offcur | deck, benches/offcur.sp | i_off_na, spurious_mv |
| pattern | deck and post script, pulse_seq in Icarus through d_cosim (rtl build from `make rtl`) | pulses, polarity_errors, pulses_good, vpk_min_mv, residual_pct, ringdown_ns |
| kick | deck and post script, ten mismatch samples at typ, slow and fast, and iref 9 and 11 uA | polarity_errors, kick_mv, vpk_min_mv, tank_vmax_v |
| noiref | deck and post script, iref removed, a trigger, iref restored, a trigger after the 0.5 us wake-up | untriggered, triggered, vpk_mv, ready_delay_ns, line_error_mv |
| iramp | deck and post script, iref ramped from 0 to 10 uA over 1 us, a trigger every 100 ns | first_vpk_mv, polarity_errors, untriggered, ready_iref_ua |
| rail_loop | deck, benches/rail_loop.sp, the rail's loop broken at the amplifier, at idle, 22 uA and 45 uA | pm_min_deg and the margin and unity-gain frequency at each load, ct_idle_v, ct_mid_v, ct_load_v |
| rail_start | deck, benches/rail_start.sp, en raised on a discharged rail | ct_v (400 ns after en), ct_final_v, settle_error_mv, overshoot_mv, ct_load_v, headroom_mv |
| rail_powerup | deck and post script, vdd ramped from 0 V in 1 us with no initial condition, en low through the ramp and rising at its end | ct_level_v (en-high operating point), settle_us (end of the ramp to ct staying within 10 mV of that level) |
| wakeup | deck and post script, first pulse 0.5 us after en rises from the off state (the parameter wait moves the trigger) | vpk_mv, polarity_errors, wait_ns, ready_ns (en to ready), vb_tail_error_mv, vb_buf_error_mv, vb_dly_error_mv |
| polsweep | deck and post script, pol edge swept across the capture point at slow | kick_faults, window_errors, kick_gate_min_mv, kick_gate_other_max_mv, out_min_mv, ring_min_mv |
| pins | deck, benches/pins.sp, AC at the idle operating point | cin_trig_ff, cin_pol_ff, cin_en_ff |
| model | command, benches/model.py, block simulations and the Python model | fc_error_pct, fc_offset_untrimmed_pct, fc_offset_trimmed_pct, envelope_error_pct, log10_p_polarity, avg_power_uw and its parameters |
| seq | command, benches/seq.py, self-checking Icarus bench of pulse_seq | failures, reset_unknowns |
| flow | command, benches/flow.py, stock ORFS flow on pulse_seq with slow and fast timing | route_violations, setup and hold slack at slow and fast |
| core_tune | deck of signoff/pulser_core.toml, AC of the drawn core with the tank and the follower gates | f_code0_ghz to f_code7_ghz |

The measurement code (spectrum and band edges, envelope and t90, polarity by correlation, residual on the tank, the top step's charge, the rail's settling time after power-up, and the IEEE 802.15.4 HRP channel 11 reference-pulse correlation and transmit mask) is the package pulsemeas/, with its tests in tests/.

Design review findings and their coverage are in doc/design_review.rst, and the design failures met on the way in doc/design_notes.md.
