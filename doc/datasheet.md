# Pulser: duty-cycled LC pulse oscillator, IHP SG13G2 (draft)

The pulser is a bi-phase impulse-radio pulse source for IHP SG13G2. Each rising edge on trig fires one pulse, about 2 ns long, at an 8 GHz carrier into a 100 ohm differential antenna. An LC tank sets the carrier, and a three-bit capacitor bank trims it once per process corner. The envelope is shaped by a tail current that steps through 1, 3, 7 and 15 units and back, and a kick on one tank node, selected by the pol bit latched at the trigger, sets the polarity. Between pulses only the bias mirror draws current, and with en low nothing does.

| Main figure | Value | Limit |
|---|---|---|
| Centre frequency after trim | 7.92 to 8.03 GHz | 7.6 to 8.4 GHz |
| -10 dB band | 7.07 to 8.95 GHz, at least 1.58 GHz wide | within 6 to 10 GHz, at least 0.5 GHz wide |
| Differential peak output at slow | 205 mV | at least 150 mV |
| Trigger to 90% of peak envelope | at most 0.93 ns | at most 1.0 ns |
| Energy a pulse at typ | 14.9 pJ | at most 30 pJ |
| Off current at fast, en low | 503 nA | at most 1 uA |

These are the extremes over the typ, slow and fast corners, from the CI sign-off run of commit 1a380fa. Every transistor-level figure of that run simulates the drawn core as extracted (capacitance only) with the other five blocks as schematics and estimated wire loads. The full table is under Electrical characteristics.

## Block diagram

```
                                                      tank_ind: 2.0 nH, Q 10, centre tap to vdd
                                                            │              │
 pol ───────────► kick_drv ──────────── kp, kn ──────► ┌──── tp ─────────── tn ────┐
 trig ──┬───────► latch closed by trig,                │ pulser_core (drawn)       │
        │         one-shot from d2                     │ cross-coupled NMOS pair,  │◄── trim2..0
        │              ▲ d2                            │ fixed MIM, 3-bit trim     │
        └───────► env_gen ─────────────── cs ────────► │ bank, kick pair           │
                  run flip-flop, 4-tap starved         └──── tp ─────────── tn ────┘
                  delay line, tail steps 1, 2, 4, 8         │              │
                       ▲ vb_tail, vb_dly   │ win            ▼              ▼
 en ────────────► bias_gen ────────────────┼─ vb_buf ──► out_buf: NMOS followers, ──► outp, outn
 iref ──────────► mirror from iref,        └───────────► sinks switched by win         100 ohm
                  gated by en, decoupled
```

The design holds no feedback amplifier and no self-biased block. Every bias line comes from the external iref through a mirror in bias_gen, and en low gates that mirror off. The only block that must start up by itself is the LC oscillator, and it does so in every pulse. The kick leaves a ring of at least 117 mV on the tank (kick bench, ten mismatch samples at slow, extracted core, CI sign-off run of commit 1a380fa), and the cross pair then grows it to its peak. The figure below shows that growth at each corner (pulse bench, same run). The tank envelope rises steeply at the kick, grows as the tail steps engage and decays after they are released, and the output reaches 90% of its peak envelope within 0.52 to 0.93 ns of the trigger.

![tank start-up](startup_corners.png)

## Pins

| Pin | Direction | Function | Input capacitance (typ / slow / fast) |
|---|---|---|---|
| trig | input | rising edge fires one pulse, high for at least 1 ns | 11.6 / 11.4 / 11.8 fF |
| pol | input | polarity, set up 0.3 ns before and held 0.3 ns after the trig rising edge | 6.0 / 5.8 / 6.2 fF |
| en | input | high biases the circuit, first trigger at least 0.5 us after en rises, held low while vdd ramps | 12.4 / 11.6 / 13.0 fF |
| trim2..trim0 | input | static trim code, code 0 is the highest frequency | |
| iref | input | 10 uA reference current, sunk into the pin and returned to vss | |
| outp, outn | output | differential pulse into a 100 ohm antenna | |
| vdd, vss | supply | 1.08 to 1.32 V | |

The input capacitance is Im(I)/(2 pi f V) of a 100 MHz AC source on the pin alone, at the idle operating point with en high, trig low and pol high (benches/pins.sp, extracted core, `signoff sim pins --corner typ`, `slow` and `fast` with no mismatch, working tree at commit 7f861cb, 2026-12-22). The pins bench is not yet part of the sign-off configuration.

The pulser has been simulated at 50 Mpulse/s, where the tank rings down to at most 4.4e-6 % of the pulse peak before each trigger. The shortest trigger period at which the ringdown row (at most 10%) still holds is **[placeholder: shortest trigger period, to be printed by the pattern bench]**.

## Operating conditions

| Condition | Value |
|---|---|
| Supply vdd | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| Reference current iref | 10 uA, from its own supply |
| Load | 100 ohm between outp and outn, 50 fF from each to ground |
| Input edges | 50 ps, through a kit buffer cell |
| Trim code | chosen once per process corner at 1.2 V and 27 C, then held across supply and temperature |
| Power-up | en low while vdd ramps |

## Electrical characteristics

The table below is generated from spec/values.csv of the CI sign-off run of commit 1a380fa by `python3 benches/datasheet_tables.py build/signoff/pulser --write doc/datasheet.md`. Min and max are taken over every corner and sample listed, and typ is the figure at the typical corner alone. In the source column, "extracted core" means the drawn core as extracted with the other blocks as schematics. Rows with no figure are not built yet and stand on the pending list.

<!-- electrical table: benches/datasheet_tables.py -->
| Row | Parameter | Measured at | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|---|
| fc_trimmed | Centre frequency after trim, (f_high + f_low)/2 of the -10 dB band | typ; slow; fast | 7.922 | 7.946 | 8.031 | GHz | at least 7.6, at most 8.4 | extracted core |
| bw_10db | -10 dB bandwidth of one pulse | typ; slow; fast | 1.579 | 1.758 | 1.831 | GHz | at least 0.5 | extracted core |
| f_low_10db | Lower -10 dB edge | typ; slow; fast | 7.067 | 7.067 | 7.132 | GHz | at least 6 | extracted core |
| f_high_10db | Upper -10 dB edge | typ; slow; fast | 8.711 | 8.825 | 8.947 | GHz | at most 10 | extracted core |
| vpk_slow | Differential peak output into 100 ohm | slow | 205.4 |  | 205.4 | mV | at least 150 | extracted core |
| t90 | Trigger edge to 90% of the peak envelope | typ; slow; fast | 0.5204 | 0.6416 | 0.9311 | ns | at most 1 | extracted core |
| energy | Supply energy from trigger to the return to the off state | typ | 14.87 | 14.87 | 14.87 | pJ | at most 30 | extracted core |
| off_current | Supply current with enable low, bench reference excluded | fast | 503.3 |  | 503.3 | nA | at most 1000 | extracted core |
| polarity | Polarity errors in a 32-pulse pseudo-random pattern at 50 Mpulse/s | typ; slow; fast | 0 | 0 | 0 |  | at most 0 | extracted core |
| ringdown | Tank envelope just before each trigger, as a share of the pulse peak | typ; slow; fast | 6.701e-07 | 2.026e-06 | 4.393e-06 | % | at most 10 | extracted core |
| polarity_mismatch | Polarity errors of a kicked pulse pair over mismatch samples | typ, 10 mismatch samples | 0 |  | 0 |  | at most 0 | extracted core |
| function_typ | Pulses of the pattern with the right polarity and at least 150 mV peak, typical corner | typ | 32 | 32 | 32 |  | at least 32 | extracted core |
| function | Pulses of the pattern with the right polarity and at least 150 mV peak | typ; slow; fast | 32 | 32 | 32 |  | at least 32 | extracted core |
| model_agreement | Model against transistors on the trimmed centre frequency | not measured in this run |  |  |  | % | at most 3 |  |
| fc_untrimmed | Centre-frequency offset from 8 GHz at the middle trim code | not measured in this run |  |  |  | % | none (stretch) |  |
| fc_after_trim | Centre-frequency offset from 8 GHz after trim | not measured in this run |  |  |  | % | none (stretch) |  |
| envelope_error | RMS envelope error against the ideal weighted shape | not measured in this run |  |  |  | % | none (stretch) |  |
| polarity_error_probability | Estimated log10 probability of a polarity error, kick against tank noise from .noise | not measured in this run |  |  |  |  | none (stretch) |  |
| avg_power | Average power at 1 Mpulse/s | not measured in this run |  |  |  | uW | at most 40 (stretch) |  |
| logic_bench | Failures of the sequencer's self-checking bench in Icarus | not measured in this run |  |  |  |  | at most 0 |  |
| logic_reset | Unknown outputs after reset in Icarus | not measured in this run |  |  |  |  | at most 0 |  |
| logic_route | Router violations of the sequencer in the stock flow | not measured in this run |  |  |  |  | at most 0 |  |
| logic_setup_slow | Worst setup slack, slow corner, 5% derate | not measured in this run |  |  |  | ns | at least 0 |  |
| logic_hold_slow | Worst hold slack, slow corner, 5% derate | not measured in this run |  |  |  | ns | at least 0 |  |
| logic_setup_fast | Worst setup slack, fast corner, 5% derate | not measured in this run |  |  |  | ns | at least 0 |  |
| logic_hold_fast | Worst hold slack, fast corner, 5% derate | not measured in this run |  |  |  | ns | at least 0 |  |
| spurious_after_enable | Differential output after en is raised again with no trigger, below 10% of the 150 mV pulse floor | fast | 0.0002696 |  | 0.0002696 | mV | at most 15 | extracted core |
| idle_current | Supply current with en high between pulses, bench reference excluded | typ | 0.01166 | 0.01166 | 0.01166 | uA | at most 2 | extracted core |
| tank_voltage | Highest tank-node voltage during a pulse, against the 1.6 V safe-operating limits of the sg13_lv model cards | typ; slow; fast | 1.345 | 1.426 | 1.576 | V | at most 1.6 | extracted core |
| tank_voltage_fast_cold | Highest tank-node voltage at ff, 1.32 V and -20 C, the crossing with the largest swing above vdd | fast, -20 C | 1.538 |  | 1.538 | V | at most 1.6 | extracted core |
| t90_slow_hot | Trigger edge to 90% of the peak envelope at ss, 1.08 V and 85 C, the slowest crossing | slow, 85 C | 0.9555 |  | 0.9555 | ns | at most 1 | extracted core |
| polarity_mismatch_slow | Polarity errors of a kicked pulse pair over mismatch samples at slow, where the kick is weakest | slow, 10 mismatch samples | 0 |  | 0 |  | at most 0 | extracted core |
| wakeup_vpk | Differential peak of the first pulse, triggered 0.5 us after en rises from the off state | slow | 185.7 |  | 185.7 | mV | at least 150 | extracted core |
| wakeup_polarity | Polarity errors of that first pulse, fired with pol high | slow | 0 |  | 0 |  | at most 0 | extracted core |
| kick_exclusive | Triggers of a pol sweep across the capture point where the number of kick gates above vdd/2 is not exactly one | slow | 0 |  | 0 |  | at most 0 | extracted core |
| kick_silent_gate | Highest peak of the kick gate that must stay off over that sweep, a third of vdd/2 at most, so its device stays well below threshold | slow | 24.46 |  | 24.46 | mV | at most 180 | extracted core |
<!-- end of electrical table -->

Other figures of the same run, printed by the benches but not held by a row:

| Figure | typ | slow | fast | Source |
|---|---|---|---|---|
| Smallest pulse of the 32-pulse pattern | 181.2 mV | 178.5 mV | 215.3 mV | extracted core |
| Kick ring one carrier period after the kick, ten mismatch samples | 199 to 247 mV | 117 to 161 mV | | extracted core |

The pulse and its energy spectrum at each corner, with the -10 dB band edges:

![pulse at each corner](pulse_corners.png)

## Trim

The pulse bench estimates the tank resonance of every code by AC at the corner's process, 1.2 V and 27 C, fires pulses at the best code and its neighbour, and keeps the code whose pulse lies closest to 8.0 GHz. The resonances below are those AC estimates (3-unit tail, extracted core, CI sign-off run of commit 1a380fa).

| Code | typ (GHz) | slow (GHz) | fast (GHz) |
|---|---|---|---|
| 0 | 8.368 | 8.233 | 8.503 |
| 1 | 8.233 | 8.083 | 8.375 |
| 2 | 8.105 | **7.955** | 8.263 |
| 3 | **7.985** | 7.828 | 8.150 |
| 4 | 7.888 | 7.715 | **8.053** |
| 5 | 7.768 | 7.595 | 7.948 |
| 6 | 7.670 | 7.490 | 7.850 |
| 7 | 7.565 | 7.378 | 7.753 |
| Chosen code | 3 | 2 | 4 |
| Pulse fc at the chosen code, 1.2 V, 27 C | 7.946 | 7.945 | 8.008 |

Untrimmed, at the middle code 3, the AC estimate spreads from 7.828 GHz at slow to 8.150 GHz at fast. The model's figures for the spread before and after trim are given under Model estimates.

![fc against trim code](trim_fc.png)

## Crossings

The pulse and kick benches were also run at the crossings that the specification's ranges allow, with the trim code chosen at the crossing's process, 1.2 V and 27 C (doc/crossings.md, `make crossings`, extracted core, recorded with commit 6a7660d). Every specified crossing holds every row.

| Crossing | Code | fc (GHz) | -10 dB band (GHz) | Peak (mV) | t90 (ns) | Tank node (V) | Kick ring (mV) |
|---|---|---|---|---|---|---|---|
| ss, worst-case passives, 1.08 V, 85 C | 2 | 7.925 | 7.14 to 8.71 | 211.1 | 0.956 | 1.368 | 110 |
| ff, best-case passives, 1.32 V, -20 C | 4 | 8.013 | 7.08 to 8.94 | 192.0 | 0.477 | 1.538 | 335 |
| ff, best-case passives, 1.08 V, 85 C | 4 | 7.993 | 7.12 to 8.86 | 164.2 | 0.666 | 1.280 | 181 |
| ss, best-case passives, 1.08 V, -20 C | 5 | 7.951 | 7.15 to 8.76 | 206.2 | 0.930 | 1.348 | 150 |
| ff, worst-case passives, 1.32 V, 85 C | 1 | 8.026 | 7.14 to 8.91 | 219.9 | 0.522 | 1.571 | 252 |

Two further crossings, each process at the other end of the supply range, miss a limit and are listed under Open items.

## Model estimates

The Python model is not built yet. The following are placeholders, and every figure here will be an estimate of the model, not a simulation of the transistors.

| Estimate (model) | typ | slow | fast |
|---|---|---|---|
| Centre-frequency offset from 8 GHz at code 3, untrimmed | [placeholder] | [placeholder] | [placeholder] |
| Centre-frequency offset from 8 GHz after trim | [placeholder] | [placeholder] | [placeholder] |
| Model against transistors on the trimmed centre frequency (limit 3%) | [placeholder] | [placeholder] | [placeholder] |
| RMS envelope error against the ideal 1, 3, 7, 15 shape | [placeholder] | [placeholder] | [placeholder] |
| log10 probability of a polarity error, kick against tank noise from .noise | [placeholder] | [placeholder] | [placeholder] |
| Average power at 1 Mpulse/s, iref included (stretch limit 40 uW) | [placeholder] | [placeholder] | [placeholder] |

[Placeholder: the envelope figure doc/envelope_model.png, drawn by benches/plot_datasheet.py from the model bench's output.]

## Open items

The following rows and parts stand on the pending list (signoff/pending) and are not met yet:

- The Python model, its bench and the model_agreement row, with the stretch rows for the frequency spread, envelope error, polarity error probability and average power.
- The sequencer pulse_seq, its self-checking bench, reset test and flow (rows logic_bench, logic_reset, logic_route and the four slack rows).
- The planted faults that come with the model and the sequencer.
- At ss, worst-case passives, 1.32 V and -20 C the tank node reaches 1.603 V, over the 1.6 V safe-operating limit of the sg13_lv model cards.
- At ff, best-case passives, 1.08 V and -20 C the output peak is 141 mV, under the 150 mV that a good pulse needs.

Both crossings lie beyond the specification's list, and both trace to the kick drive, whose strength follows vdd (crossing runs, extracted core).

## Regenerating

    python3 benches/plot_datasheet.py build/signoff/pulser --run-label "CI sign-off run of commit 1a380fa"
    python3 benches/datasheet_tables.py build/signoff/pulser --write doc/datasheet.md

The first writes pulse_corners.png, startup_corners.png, trim_fc.png and envelope_model.png into doc/, and fails when the run holds no model bench output unless `--without-model` is given. The figures of this draft were drawn with `--without-model`.
