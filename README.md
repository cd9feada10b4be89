# LC pulse oscillator for impulse radio (IHP SG13G2)

This IP produces bi-phase 8 GHz pulses for the transmitter of an impulse-radio sensor node. An LC tank sets the carrier, so the centre frequency follows the tank rather than inverter delays, and a three-bit capacitor bank trims it once per process corner. A trigger edge starts an NMOS cross-coupled oscillator from a known state. A four-step binary-weighted tail current shapes a Gaussian-like envelope, and a kick on one tank node, chosen by the polarity bit latched at the trigger, sets the phase. Source followers carry the tank to a 100 ohm differential antenna. Between pulses only the bias mirror conducts, and with the enable low nothing does.

```
 trig ──┬────────────► kick_drv ──kp,kn──┐        tank_ind (2.0 nH diff, Q 10, ct fed from vdd)
 pol ───┼────────────►  (pol latch,      │           │            │
        │                one-shot)       │  ┌────────tp──────────tn────────┐
        │                   ▲ d2         └──┤  pulser_core                 │
        └──► env_gen ───────┘          cs ──┤  cross pair, 3-bit trim bank ├── trim2..0
             (run flip-flop, 4-tap         │  fixed MIM, kick pair        │
              starved delay line,          └────────tp──────────tn────────┘
              1-2-4-8 tail steps)                   │            │
 en ──► bias_gen ── vb_tail, vb_buf, vb_dly ──► out_buf (followers, switched sinks) ──► outp, outn ──[100 ohm]
 iref ─┘  (stacked reference,  win (from env_gen) ──┘
           bias good: ready arms env_gen and kick_drv)
```

## Results

The core (cross pair, trim bank, kick pair) is drawn and extracted, capacitance only, and every whole-pulser bench simulates that extracted core with the other blocks as schematics. Their wiring outside the core keeps estimated loads. The figures come from the CI run (`.ci/run`) of commit 0d40003 on 2026-12-22 in a clean clone, which ended SIGNOFF PASS for both configurations (pulser and its drawn core) with 174 tests passed and every planted fault caught. The trim code is chosen at the corner's process, 1.2 V and 27 C, and then held at the corner's own supply and temperature. The crossing column gives the worst of the five crossings that the specification's ranges call for (doc/crossings.md, `make crossings` at commit 477cff6, whose circuits are those of 0d40003), and the margin column the distance from the limit at the worst corner or crossing.

| Row | Limit | typ | slow | fast | Worst crossing | Margin |
|---|---|---|---|---|---|---|
| Trim code chosen | not 0 or 7 | 3 | 2 | 4 | 1 to 5 | one code each side |
| Centre frequency after trim (extracted) | 7.6 to 8.4 GHz | 7.946 | 7.921 | 8.032 | 7.924 to 8.027 | 0.32 GHz |
| -10 dB band (extracted) | within 6 to 10 GHz | 7.07 to 8.82 | 7.13 to 8.71 | 7.12 to 8.95 | 7.08 to 8.94 | 1.05 GHz |
| -10 dB bandwidth (extracted) | at least 0.5 GHz | 1.76 | 1.58 | 1.83 | 1.57 | 1.07 GHz |
| Differential peak output (extracted) | at least 150 mV at slow | 195.7 | 203.1 | 221.6 | 163.5 | 35% at slow, 9% at the worst crossing |
| Trigger to 90% of peak envelope (extracted) | at most 1.0 ns | 0.644 | 0.936 | 0.523 | 0.961 | 3.9% |
| Highest tank node (extracted, project row) | at most 1.6 V | 1.423 | 1.339 | 1.566 | 1.555 | 34 mV |
| Energy a pulse | at most 30 pJ at typ | 14.85 | | | | 50% |
| Off current, en low | at most 1000 nA at fast | | | 503 | | 50% |
| Polarity errors, 32-pulse pattern from pulse_seq | 0 | 0 | 0 | 0 | | |
| Good pulses of that pattern | 32 | 32 | 32 | 32 | | |
| Smallest pulse of that pattern | | 190.5 mV | 179.9 mV | 225.5 mV | | |
| Tank residual before each trigger | at most 10% | 2e-6 % | 7e-7 % | 4e-6 % | | |
| Polarity errors, 10 mismatch samples | 0 | 0 | 0 | | 0 (no mismatch) | |
| Kick ring one period after the kick | | 198 to 244 mV | 117 to 161 mV | | 109 mV | |
| Model against transistors, trimmed fc (model) | at most 3% | 0.84 | 1.13 | 0.83 | | 1.9 points |
| Average power at 1 Mpulse/s (model, stretch) | at most 40 uW | 26.9 | 22.6 | 34.7 | | 13% |
| Sequencer bench failures, unknowns after reset | 0 | 0, 0 | | | | |
| Sequencer route violations, setup and hold slack slow / fast (5% derate) | 0, at least 0 ns | 0; 2.79 / 3.51 ns; 0.099 / 0.153 ns | | | | 99 ps of hold |
| First pulse 0.5 us after en (project row) | at least 150 mV at slow | | 183.8 | | | 23% |
| Kick gates not exactly one over a pol sweep (project row) | 0 at slow | | 0 | | | |
| Silent kick gate over that sweep (project row) | at most 180 mV at slow | | 24.6 | | | |
| Idle current, en high (project row) | at most 2 uA | 0.012 uA | | | | |
| Output after en returns (project row) | at most 15 mV | | | 0.0003 mV | | |
| Input capacitance of trig, pol, en (project rows) | at most 20 fF | 11.6, 6.0, 12.4 | 11.4, 5.8, 11.6 | 11.8, 6.2, 13.0 | | |

The tank-node row holds the sg13_lv model cards' 1.6 V safe-operating limits, which sign-off does not check. It runs at every corner and at ff, 1.32 V and -20 C (1.537 V), and t90 has a row of its own at ss, 1.08 V and 85 C (0.961 ns). Of the two crossings beyond the specification's list, each process at the other end of the supply range, ss at 1.32 V and -20 C now holds (tank node 1.592 V with the 25 ohm centre-tap feed), and ff at 1.08 V and -20 C still misses: its output peak is 141.6 mV. It is on the pending list, and doc/design_notes.md traces it to the kick drive, whose strength follows vdd, with four attempts that did not move it.

The pattern rows run the pulser from the sequencer itself. pulse_seq runs in Icarus inside ngspice (d_cosim), its en, trig and pol reach the pins through 50 ps bridges and kit buffer cells, and the run starts with en low, waits the 100-cycle warm-up and fires 32 pulses at 50 Mpulse/s with PRBS-7 polarity.

The model (model/pulser_model.py) takes its parameters from block simulations at each corner and is compared with a whole-pulser pulse at its own trim code. Its stretch figures are in the datasheet, and `make model-sweep` records its sweep over pulse rate and temperature in doc/model_sweep.md. The datasheet is doc/datasheet.md.

The pulse at each corner (waveform and energy spectrum, from the same CI run):

![pulse at each corner](doc/pulse_corners.png)

The drawn core (build/layout/pulser_core.gds, 2342 um2, from `make layout`; picture from `klayout -zz -r layout/snapshot.py`):

![drawn core](doc/layout_core.png)

## Running it

The main job fires one pulse at the typical corner, after the trim search, and prints its figures. It also draws that pulse and its spectrum into build/pulse/.

    make pulse

The tests (measurement code, bench helpers, the model's equations, gm/ID tables) run with

    make test

Both commands first build a Python virtual environment under build/venv from requirements.txt (numpy, scipy, matplotlib, pytest and gdstk), and `make pulse` also draws the core. The project further needs `ngspice` (45, with its Icarus bridge ivlng), the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout, Magic, Netgen, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and `signoff`, the sign-off tool installed on the design machines. `signoff run signoff/pulser.toml` runs every bench at the typical, slow and fast corners, at the two crossings that have rows, and with mismatch, runs the sequencer's bench and flow, plants the faults, and holds each figure to the specification. It needs `make layout` and `make rtl` first (`make signoff` does all three). `signoff run signoff/pulser_core.toml` checks the drawn core (DRC, LVS, extraction and its own rows). The last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN would mean that everything that failed is listed in signoff/pending, which CI prints. CI (`.ci/run`) runs `make test`, `make layout` and `make rtl`, prints the pending list and runs `signoff run` on each configuration in signoff/.

Outside CI, `make crossings` runs the pulse and kick benches at the crossings and rewrites doc/crossings.md, `make model-sweep` runs the model bench at three temperatures a corner and rewrites doc/model_sweep.md, and `make plots` redraws the datasheet figures and its electrical table from the last full sign-off run.

The CI run of commit 0d40003 took 897 s of wall time on 8 cores, against an aim of 30 minutes. The pattern bench took about 8 minutes a corner on one thread, and the flow 82 s.

## Blocks

| Block | File | Contents |
|---|---|---|
| pulser_core | circuits/pulser_core.spice | cross-coupled pair, fixed MIM, 3-bit trim bank, kick pair |
| tank_ind | circuits/tank_ind.spice | lumped 2.0 nH differential inductor, 10 ohm loss, centre tap fed through a 25 ohm rsil |
| env_gen | circuits/env_gen.spice | run flip-flop, starved delay line, step decoder, tail steps, buffer window |
| kick_drv | circuits/kick_drv.spice | polarity latch closed by trig, filtered side select, one-shot from tap d2 |
| bias_gen | circuits/bias_gen.spice | stacked reference on iref (2.9 um2), gated and decoupled bias lines, bias-good detector on vb_dly that makes ready |
| out_buf | circuits/out_buf.spice | NMOS followers with windowed mirror sinks |
| pulser | circuits/pulser.spice | top level, wiring and the estimated loads of the routes outside the core |
| pulse_seq | rtl/pulse_seq.sv | sequencer: en, warm-up, trig at a selectable rate, pol from PRBS-7 or a handshake |
| model | model/pulser_model.py | tank resonance, trim choice, envelope, polarity estimate and average power |
| drawn core | layout/pulser_core.py | gdstk script placing the kit's PCells: common-centroid cross pair with dummies, mirrored trim bank and kick pair, tank nodes on upper metal |

| Pin | Direction | Function |
|---|---|---|
| trig | input | rising edge fires one pulse, width at least 1 ns |
| pol | input | polarity, set up 0.3 ns before and held 0.3 ns after the trig rising edge |
| en | input | high biases the circuit, first trigger at least 0.5 us after en rises, held low while vdd ramps |
| trim2..trim0 | input | static trim code, code 0 is the highest frequency |
| iref | input | 10 uA reference current (9 to 11 uA), sunk into the pin |
| outp, outn | output | differential pulse into a 100 ohm antenna |
| vdd, vss | supply | 1.08 to 1.32 V |

Devices are sized from gm/ID tables that `make gmid` generates into build/gmid/ (sizing/gmid.py sweeps sg13_lv_nmos and sg13_lv_pmos at the three sign-off corners).

## Benches

| Bench | Kind | Figures |
|---|---|---|
| pulse | command, benches/pulse.py | trim_code, fc_ghz, f_low_ghz, f_high_ghz, bw_ghz, vpk_mv, t90_ns, tank_vmax_v, latency_ns (trigger to 50% of the output envelope), sink_vmin_v (lowest sink drain while the window is open) |
| energy | deck, benches/energy.sp | energy_pj, idle_ua, settled_ua |
| offcur | deck, benches/offcur.sp | i_off_na, spurious_mv |
| pattern | deck and post script, pulse_seq in Icarus through d_cosim (rtl build from `make rtl`) | pulses, polarity_errors, pulses_good, vpk_min_mv, residual_pct, ringdown_ns |
| kick | deck and post script, ten mismatch samples at typ, slow and fast, and iref 9 and 11 uA | polarity_errors, kick_mv, vpk_min_mv, tank_vmax_v |
| noiref | deck and post script, iref removed, a trigger, iref restored, a trigger after the 0.5 us wake-up | untriggered, triggered, vpk_mv |
| wakeup | deck and post script, first pulse 0.5 us after en rises from the off state | vpk_mv, polarity_errors, wait_ns, vb_tail_error_mv, vb_buf_error_mv, vb_dly_error_mv |
| polsweep | deck and post script, pol edge swept across the capture point at slow | kick_faults, window_errors, kick_gate_min_mv, kick_gate_other_max_mv, out_min_mv, ring_min_mv |
| pins | deck, benches/pins.sp, AC at the idle operating point | cin_trig_ff, cin_pol_ff, cin_en_ff |
| model | command, benches/model.py, block simulations and the Python model | fc_error_pct, fc_offset_untrimmed_pct, fc_offset_trimmed_pct, envelope_error_pct, log10_p_polarity, avg_power_uw and its parameters |
| seq | command, benches/seq.py, self-checking Icarus bench of pulse_seq | failures, reset_unknowns |
| flow | command, benches/flow.py, stock ORFS flow on pulse_seq with slow and fast timing | route_violations, setup and hold slack at slow and fast |
| core_tune | deck of signoff/pulser_core.toml, AC of the drawn core with the tank and the follower gates | f_code0_ghz to f_code7_ghz |

The measurement code (spectrum and band edges, envelope and t90, polarity by correlation, residual on the tank) is the package pulsemeas/, with its tests in tests/.

Design review findings and their coverage are in doc/design_review.rst, and the design failures met on the way in doc/design_notes.md.
