# Pulser: duty-cycled LC pulse oscillator, IHP SG13G2

The pulser is a bi-phase impulse-radio pulse source for IHP SG13G2. Each rising edge on trig fires one pulse, about 2 ns long, at an 8 GHz carrier into a 100 ohm differential antenna. An LC tank sets the carrier, and a three-bit capacitor bank trims it once per process corner. The envelope is shaped by a tail current that steps through 1, 3, 7 and 15 units and back, and a kick on one tank node, selected by the pol bit latched at the trigger, sets the polarity. Between pulses only the bias mirror draws current, and with en low nothing does. A synthesisable sequencer, pulse_seq, drives trig, pol and en from a 200 MHz clock.

| Main figure | Value | Limit |
|---|---|---|
| Centre frequency after trim | 7.92 to 8.03 GHz | 7.6 to 8.4 GHz |
| -10 dB band | 7.07 to 8.95 GHz, at least 1.58 GHz wide | within 6 to 10 GHz, at least 0.5 GHz wide |
| Differential peak output at slow | 200 mV | at least 150 mV |
| Trigger to 90% of peak envelope | at most 0.94 ns (0.96 ns at ss, 1.08 V, 85 C) | at most 1.0 ns |
| Energy a pulse at typ | 14.9 pJ | at most 30 pJ |
| Off current at fast, en low | 526 nA | at most 1 uA |
| Average power at 1 Mpulse/s (model estimate) | 22.7 to 34.9 uW | at most 40 uW |

These are the extremes over the typ, slow and fast corners, from the full sign-off run of commit 277bdae (2026-12-22, SIGNOFF PASS). Every transistor-level figure of that run simulates the drawn core as extracted (capacitance only) with the other five blocks as schematics and estimated wire loads. The full table is under Electrical characteristics.

## Block diagram

```
                  ct_rail: delta-Vbe reference, amplifier, pass, 40 pF ──── ct ────┐
                  (en discharges ct, en high charges it to about 1.13 V)          │
                                                      tank_ind: 2.0 nH, Q 10, centre tap on ct
                                                            │              │
 pol ───────────► kick_drv ──────────── kp, kn ──────► ┌──── tp ─────────── tn ────┐
 trig ──┬───────► latch closed by trig,                │ pulser_core (drawn)       │
        │         one-shot from d2                     │ cross-coupled NMOS pair,  │◄── trim2..0
        │              ▲ d2                            │ fixed MIM, 3-bit trim     │
        └───────► env_gen ─────────────── cs ────────► │ bank, kick pair           │
                  run flip-flop, 4-tap starved         └──── tp ─────────── tn ────┘
                  delay line, tail steps 1, 2, 4, 8         │              │
                       ▲ vb_tail, vb_dly   │ win            ▼              ▼
 en ────────────► bias_gen ────────────────┼─ vb_buf ──► out_buf: NMOS followers on a ──► outp, outn
 iref ──────────► stacked reference,       └───────────► drain switched by win,           100 ohm
                  mirrors gated by en, bias good:         sinks of reference fingers
                  ready to env_gen and kick_drv
```
The tank's centre tap sits on ct_rail, a regulated rail near 1.13 V that does not follow vdd (in dropout below about 1.15 V of supply). Its reference is a delta-Vbe core on npn13G2 at about 20 nA a branch, which stays on with en low and starts from a power-up through a start-up that compares a copy of the core's current with a leak; its amplifier and pass are gated by en, and en low discharges the 40 pF on ct, which then charges within 10 mV of its final value 400 ns after en rises. Every other bias line comes from the external iref through a mirror in bias_gen, and en low gates that mirror off. The reference is a stack of six unit devices (2.9 um2), which holds the sigma of each mirrored current to 2.7 to 4.8% (30 kit mismatch samples a corner, schematic). A small copy of iref on vb_dly against a weak pull-up detects a missing iref, a delay timed by a copy of vb_buf waits for the lines to settle, and a hold keeps ready low while vb_tail still rises after iref was missing; ready (en and these) arms the trigger and the kick. With iref missing no trigger fires and nothing stays latched, and when iref ramps from 0 to 10 uA over 1 us, ready rises only once iref has reached 10 uA (iramp bench). The only block other than the rail's core that must start up by itself is the LC oscillator, and it does so in every pulse. The kick leaves a ring on the tank, and the cross pair then grows it to its peak. The figure below shows that growth at each corner (pulse bench). The tank envelope rises at the kick, grows as the tail steps engage and decays after they are released.

![tank start-up](startup_corners.png)

## Pins

| Pin | Direction | Function | Input capacitance, typ / slow / fast |
|---|---|---|---|
| trig | input | rising edge fires one pulse, high for at least 1 ns | 11.6 / 11.4 / 11.8 fF |
| pol | input | polarity, set up 0.3 ns before and held 0.3 ns after the trig rising edge | 6.0 / 5.8 / 6.2 fF |
| en | input | high biases the circuit, first trigger at least 0.5 us after en rises, held low while vdd ramps | 7.2 / 6.5 / 7.8 fF |
| trim2..trim0 | input | static trim code, code 0 is the highest frequency | |
| iref | input | 10 uA reference current (9 to 11 uA), sunk into the pin and returned to vss | |
| outp, outn | output | differential pulse into a 100 ohm antenna | |
| vdd, vss | supply | 1.08 to 1.32 V | |

iref outside 9 to 11 uA is outside the operating conditions, and the pulse follows it: every tail and buffer current scales with iref, and ready does not refuse a low iref. With iref at 6 uA the smaller peak of a kicked pulse pair is 124.7 mV at slow and 155.8 mV at fast, and at 13 uA it is 259.7 and 265.9 mV with the highest tank node at 1.417 V (kick bench at trim code 3, `signoff sim kick --at iref=...` on 2026-12-23, extracted core). Below about 3 uA the missing-iref detector holds ready low and no trigger fires. After iref returns, ready rises 290 to 307 ns later in the noiref bench at typ, slow and fast (ready_delay_ns, `signoff sim noiref` on 2026-12-23), and 431 ns later in the worst case run, at slow with en toggled while iref was missing (scratch run); the first trigger after iref returns should therefore wait at least 0.5 us, as after en.

The input capacitance is Im(I)/(2 pi f V) of a 100 MHz AC source on the pin alone, at the idle operating point with en high, trig low and pol high (pins bench, extracted core, sign-off run of commit 277bdae).

With pol high the first lobe of v(tp) - v(tn) larger than 5% of the tank peak is positive. The tank stays below 10% of the smallest pulse peak from 1.63 ns (fast), 1.74 ns (typ) and 2.03 ns (slow) after each trigger (pattern bench, ringdown_ns, sign-off run of commit 277bdae). The ringdown row looks at the tank in the 1 ns before each trigger, so it holds for trigger periods of 3.1 ns and longer. That figure is read from the ring-down of the 50 Mpulse/s pattern, and no pattern was run at a shorter period. The sequencer's own shortest period is 20 ns.

## Operating conditions

| Condition | Value |
|---|---|
| Supply vdd | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| Reference current iref | 10 uA nominal, 9 to 11 uA, from its own supply |
| Load | 100 ohm between outp and outn, 50 fF from each to ground |
| Input edges | 50 ps, through a kit buffer cell |
| Trim code | chosen once per process corner at 1.2 V and 27 C, then held across supply and temperature |
| Power-up | en low while vdd ramps |

## Electrical characteristics

The table below is generated from spec/values.csv of the sign-off run of commit 277bdae by `python3 benches/datasheet_tables.py build/signoff/pulser --write doc/datasheet.md`. Min and max are taken over every corner and sample listed, and typ is the figure at the typical corner alone. In the source column, "extracted core" means the drawn core as extracted with the other blocks as schematics, "model" the Python model with parameters from block simulations at the same corner, "RTL in Icarus" the sequencer's logic bench and "routed sequencer" the sequencer after the stock flow. Rows marked stretch gate nothing.

<!-- electrical table: benches/datasheet_tables.py -->
| Row | Parameter | Measured at | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|---|
| fc_trimmed | Centre frequency after trim, (f_high + f_low)/2 of the -10 dB band | typ; slow; fast | 7.92 | 7.946 | 8.032 | GHz | at least 7.6, at most 8.4 | extracted core |
| bw_10db | -10 dB bandwidth of one pulse | typ; slow; fast | 1.574 | 1.757 | 1.83 | GHz | at least 0.5 | extracted core |
| f_low_10db | Lower -10 dB edge | typ; slow; fast | 7.068 | 7.068 | 7.133 | GHz | at least 6 | extracted core |
| f_high_10db | Upper -10 dB edge | typ; slow; fast | 8.707 | 8.825 | 8.947 | GHz | at most 10 | extracted core |
| vpk_slow | Differential peak output into 100 ohm | slow | 200 |  | 200 | mV | at least 150 | extracted core |
| t90 | Trigger edge to 90% of the peak envelope | typ; slow; fast | 0.5226 | 0.644 | 0.9363 | ns | at most 1 | extracted core |
| energy | Supply energy from trigger to the return to the off state | typ | 14.89 | 14.89 | 14.89 | pJ | at most 30 | extracted core |
| off_current | Supply current with enable low, bench reference excluded | fast | 526.1 |  | 526.1 | nA | at most 1000 | extracted core |
| polarity | Polarity errors in a 32-pulse pseudo-random pattern at 50 Mpulse/s | typ; slow; fast | 0 | 0 | 0 |  | at most 0 | extracted core |
| ringdown | Tank envelope just before each trigger, as a share of the pulse peak | typ; slow; fast | 6.244e-07 | 1.847e-06 | 3.907e-06 | % | at most 10 | extracted core |
| polarity_mismatch | Polarity errors of a kicked pulse pair over mismatch samples | typ, 10 mismatch samples | 0 |  | 0 |  | at most 0 | extracted core |
| function_typ | Pulses of the pattern with the right polarity and at least 150 mV peak, typical corner | typ | 32 | 32 | 32 |  | at least 32 | extracted core |
| function | Pulses of the pattern with the right polarity and at least 150 mV peak | typ; slow; fast | 32 | 32 | 32 |  | at least 32 | extracted core |
| model_agreement | Model against transistors on the trimmed centre frequency | typ; slow; fast | 0.8338 | 0.837 | 1.119 | % | at most 3 | model |
| fc_untrimmed | Centre-frequency offset from 8 GHz at the middle trim code | typ; slow; fast | -3.652 | -1.471 | 0.7021 | % | none (stretch) | model |
| fc_after_trim | Centre-frequency offset from 8 GHz after trim | typ; slow; fast | -0.5034 | 0.02501 | 0.7021 | % | none (stretch) | model |
| envelope_error | RMS envelope error against the ideal weighted shape | typ; slow; fast | 31.12 | 35.92 | 38.7 | % | none (stretch) | model |
| polarity_error_probability | Estimated log10 probability of a polarity error, kick against tank noise from .noise | typ; slow; fast | -2.175e+04 | -2.01e+04 | -1.253e+04 |  | none (stretch) | model |
| avg_power | Average power at 1 Mpulse/s | typ; slow; fast | 22.65 | 27.06 | 34.94 | uW | at most 40 (stretch) | model |
| logic_bench | Failures of the sequencer's self-checking bench in Icarus | typ | 0 | 0 | 0 |  | at most 0 | RTL in Icarus |
| logic_reset | Unknown outputs after reset in Icarus | typ | 0 | 0 | 0 |  | at most 0 | RTL in Icarus |
| logic_route | Router violations of the sequencer in the stock flow | typ | 0 | 0 | 0 |  | at most 0 | routed sequencer |
| logic_setup_slow | Worst setup slack, slow corner, 5% derate | typ | 2.794 | 2.794 | 2.794 | ns | at least 0 | routed sequencer |
| logic_hold_slow | Worst hold slack, slow corner, 5% derate | typ | 0.0986 | 0.0986 | 0.0986 | ns | at least 0 | routed sequencer |
| logic_setup_fast | Worst setup slack, fast corner, 5% derate | typ | 3.511 | 3.511 | 3.511 | ns | at least 0 | routed sequencer |
| logic_hold_fast | Worst hold slack, fast corner, 5% derate | typ | 0.1528 | 0.1528 | 0.1528 | ns | at least 0 | routed sequencer |
| spurious_after_enable | Differential output after en is raised again with no trigger, below 10% of the 150 mV pulse floor | fast | 0.0002646 |  | 0.0002646 | mV | at most 15 | extracted core |
| idle_current | Supply current with en high between pulses, bench reference excluded | typ | 0.1553 | 0.1553 | 0.1553 | uA | at most 2 | extracted core |
| tank_voltage | Highest tank-node voltage during a pulse, against the 1.6 V safe-operating limits of the sg13_lv model cards | typ; slow; fast | 1.335 | 1.424 | 1.566 | V | at most 1.6 | extracted core |
| tank_voltage_fast_cold | Highest tank-node voltage at ff, 1.32 V and -20 C, the crossing with the largest swing above vdd | fast, -20 C | 1.539 |  | 1.539 | V | at most 1.6 | extracted core |
| t90_slow_hot | Trigger edge to 90% of the peak envelope at ss, 1.08 V and 85 C, the slowest crossing | slow, 85 C | 0.9616 |  | 0.9616 | ns | at most 1 | extracted core |
| polarity_mismatch_slow | Polarity errors of a kicked pulse pair over mismatch samples at slow, where the kick is weakest | slow, 10 mismatch samples | 0 |  | 0 |  | at most 0 | extracted core |
| swing_slow_mismatch | Smaller output peak of a kicked pulse pair at code 3 over mismatch samples at slow, printed beside the pair's polarity errors | slow, 10 mismatch samples | 163.3 |  | 184.9 | mV | at least 150 | extracted core |
| tank_fast_mismatch | Highest tank node of a kicked pulse pair at code 3 over mismatch samples at fast, against the 1.6 V safe-operating limits of the sg13_lv model cards | fast, 10 mismatch samples | 1.544 |  | 1.578 | V | at most 1.6 | extracted core |
| swing_slow_iref_low | Smaller output peak of a kicked pulse pair at slow with the bench reference at 9 uA, the low end of its operating range | slow iref=9e-06 | 152.3 |  | 152.3 | mV | at least 150 | extracted core |
| tank_fast_iref_high | Highest tank node of a kicked pulse pair at fast with the bench reference at 11 uA, the high end of its operating range | fast iref=1.1e-05 | 1.582 |  | 1.582 | V | at most 1.6 | extracted core |
| tank_slow_high_supply_iref_high | Highest tank node of a kicked pulse pair at ss, 1.32 V and -20 C with the bench reference at 11 uA | slow iref=1.1e-05 vdd=1.32 | 1.574 |  | 1.574 | V | at most 1.6 | extracted core |
| wakeup_vpk | Differential peak of the first pulse, triggered 0.5 us after en rises from the off state | slow | 182.2 |  | 182.2 | mV | at least 150 | extracted core |
| wakeup_polarity | Polarity errors of that first pulse, fired with pol high | slow | 0 |  | 0 |  | at most 0 | extracted core |
| kick_exclusive | Triggers of a pol sweep across the capture point where the number of kick gates above vdd/2 is not exactly one | slow | 0 |  | 0 |  | at most 0 | extracted core |
| kick_silent_gate | Highest peak of the kick gate that must stay off over that sweep, a third of vdd/2 at most, so its device stays well below threshold | slow | 24.53 |  | 24.53 | mV | at most 180 | extracted core |
| noiref_untriggered | Output pulses other than the one a trigger fires once iref has returned, over a record that removes iref, triggers, restores iref and triggers again after the 0.5 us wake-up | typ; slow; fast | 0 | 0 | 0 |  | at most 0 | extracted core |
| noiref_triggered | Pulses fired by the trigger after iref has returned, printed beside the untriggered count and the pulse's peak | typ; slow; fast | 1 | 1 | 1 |  | at least 1, at most 1 | extracted core |
| pin_cap_trig | Small-signal input capacitance of trig at 100 MHz in the idle state, for the datasheet's pin table | typ; slow; fast | 11.43 | 11.62 | 11.8 | fF | at most 20 | extracted core |
| pin_cap_pol | Small-signal input capacitance of pol at 100 MHz in the idle state | typ; slow; fast | 5.823 | 5.985 | 6.156 | fF | at most 20 | extracted core |
| pin_cap_en | Small-signal input capacitance of en at 100 MHz in the idle state | typ; slow; fast | 6.537 | 7.234 | 7.763 | fF | at most 20 | extracted core |
<!-- end of electrical table -->

Other figures of the same run, printed by the benches but not held by a row:

| Figure | typ | slow | fast | Source |
|---|---|---|---|---|
| Smallest pulse of the 32-pulse pattern | 190.5 mV | 179.9 mV | 225.5 mV | extracted core |
| Tank ring-down to 10% of the smallest peak (ringdown_ns) | 1.74 ns | 2.08 ns | 1.63 ns | extracted core |
| Kick ring one carrier period after the kick, ten mismatch samples | 198 to 244 mV | 117 to 161 mV | | extracted core |
| First pulse 0.5 us after en rises from off | | 183.8 mV | | extracted core |

The pattern bench runs the pulser from pulse_seq itself: the RTL runs in Icarus inside ngspice (d_cosim), and its en, trig and pol reach the pins through 50 ps bridges and kit buffer cells. The run starts with en low, waits the sequencer's 100-cycle warm-up (0.5 us) and fires 32 pulses at 50 Mpulse/s with PRBS-7 polarity.

The pulse and its energy spectrum at each corner, with the -10 dB band edges:

![pulse at each corner](pulse_corners.png)

## Trim

The pulse bench estimates the tank resonance of every code by AC at the corner's process, 1.2 V and 27 C, fires pulses at the best code and its neighbour, and keeps the code whose pulse lies closest to 8.0 GHz. The resonances below are those AC estimates (3-unit tail, extracted core, sign-off run of commit 277bdae).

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
| Pulse fc at the chosen code, 1.2 V, 27 C | 7.946 | 7.944 | 8.009 |

Untrimmed, at the middle code 3, the AC estimate spreads from 7.828 GHz at slow to 8.150 GHz at fast. The model picks one code lower at each corner (2, 1 and 3), because its resonance sits 0.8 to 1.1% below the pulses' spectral centre.

![fc against trim code](trim_fc.png)

## Crossings

The pulse and kick benches were also run at the crossings that the specification's ranges allow, at each process at both ends of the supply range and with iref at 9 and 11 uA, with the trim code chosen at the crossing's process, 1.2 V and 27 C (doc/crossings.md, `make crossings` at commit 87c730e, whose circuits are those of commit 277bdae, extracted core). Every specified crossing (the first five) holds every row.

| Crossing | Code | fc (GHz) | -10 dB band (GHz) | Peak (mV) | t90 (ns) | Tank node (V) | Latency (ns) | Kick ring (mV) |
|---|---|---|---|---|---|---|---|---|
| ss, worst-case passives, 1.08 V, 85 C | 2 | 7.923 | 7.14 to 8.71 | 205.1 | 0.962 | 1.350 | 0.865 | 108 |
| ff, best-case passives, 1.32 V, -20 C | 4 | 8.014 | 7.08 to 8.95 | 194.9 | 0.477 | 1.539 | 0.386 | 336 |
| ff, best-case passives, 1.08 V, 85 C | 4 | 7.993 | 7.13 to 8.86 | 163.9 | 0.670 | 1.275 | 0.577 | 179 |
| ss, best-case passives, 1.08 V, -20 C | 5 | 7.950 | 7.15 to 8.75 | 201.7 | 0.934 | 1.337 | 0.826 | 148 |
| ff, worst-case passives, 1.32 V, 85 C | 1 | 8.027 | 7.15 to 8.91 | 219.6 | 0.525 | 1.556 | 0.438 | 248 |
| ss, worst-case passives, 1.32 V, -20 C | 2 | 7.945 | 7.04 to 8.85 | 250.4 | 0.610 | 1.589 | 0.529 | 246 |
| ff, best-case passives, 1.08 V, -20 C | 4 | 7.971 | 7.12 to 8.83 | 144.5 | 0.645 | 1.255 | 0.548 | 200 |
| tt, 1.08 V, 27 C | 3 | 7.935 | 7.11 to 8.77 | 174.1 | 0.784 | 1.292 | 0.688 | 152 |
| tt, 1.32 V, 27 C | 3 | 7.966 | 7.06 to 8.88 | 223.9 | 0.562 | 1.563 | 0.477 | 266 |
| tt, 1.2 V, -20 C | 3 | 7.934 | 7.05 to 8.81 | 183.1 | 0.628 | 1.409 | 0.539 | 219 |
| tt, 1.2 V, 85 C | 3 | 7.950 | 7.08 to 8.82 | 203.6 | 0.671 | 1.431 | 0.580 | 191 |
| ss, worst-case passives, 1.08 V, -20 C, iref 9 uA | 2 | 7.913 | 7.13 to 8.69 | 176.5 | 0.941 | 1.304 | 0.828 | 121 |
| ff, best-case passives, 1.08 V, -20 C, iref 9 uA | 4 | 7.961 | 7.12 to 8.81 | 125.5 | 0.653 | 1.237 | 0.545 | 190 |
| ff, best-case passives, 1.32 V, 85 C, iref 11 uA | 4 | 8.036 | 7.10 to 8.97 | 244.1 | 0.513 | 1.585 | 0.432 | 318 |
| ff, best-case passives, 1.32 V, -20 C, iref 11 uA | 4 | 8.016 | 7.07 to 8.96 | 214.0 | 0.469 | 1.552 | 0.385 | 354 |
| ss, worst-case passives, 1.32 V, -20 C, iref 11 uA | 2 | 7.951 | 7.04 to 8.87 | 278.1 | 0.606 | 1.614 | 0.527 | 260 |

Three crossings beyond the specification's list miss a limit and are listed under Open items: the peak is 144.5 mV at ff, 1.08 V, -20 C and 125.5 mV there with iref 9 uA, and the tank node reaches 1.614 V at ss, 1.32 V, -20 C with iref 11 uA.

### Latency

The latency from the trig edge to the output envelope's 50% point is 0.558 ns at typ. At typ it moves by -0.88 ns/V with the supply (0.688 ns at 1.08 V, 0.477 ns at 1.32 V) and by +0.39 ps/K with temperature (0.539 ns at -20 C, 0.580 ns at 85 C), and it spans 0.385 to 0.865 ns over every crossing (crossing runs above, extracted core). A ranging transmitter calibrates it against its own supply and temperature.

## Model estimates

The Python model (model/pulser_model.py) takes the tank inductance, the core's capacitance at every code, the tail staircase, the kick's ring and the tank noise from block simulations at each corner, and a whole-pulser pulse to compare with (model bench, sign-off run of commit 277bdae). Every figure in this section is a model estimate, except the transistor fc that the agreement row compares against.

| Estimate (model) | typ | slow | fast |
|---|---|---|---|
| Model trim code | 2 | 1 | 3 |
| Model fc at that code | 8.002 GHz | 7.960 GHz | 8.056 GHz |
| Transistor fc at that code (extracted core) | 8.069 GHz | 8.051 GHz | 8.124 GHz |
| Model against transistors (limit 3%) | 0.84% | 1.13% | 0.83% |
| Offset from 8 GHz at code 3, untrimmed | -1.47% | -3.65% | +0.70% |
| Offset from 8 GHz after trim | +0.02% | -0.50% | +0.70% |
| RMS envelope error against the ideal 1, 3, 7, 15 shape | 35.8% | 31.1% | 38.7% |
| Kick ring at the end of the kick | 97 mV | 62 mV | 123 mV |
| Tank noise, RMS from .noise | 319 uV | 260 uV | 389 uV |
| log10 probability of a polarity error | -20150 | -12480 | -21770 |
| Average power at 1 Mpulse/s, iref included (stretch limit 40 uW) | 26.9 uW | 22.6 uW | 34.7 uW |

The polarity error probability is an estimate: ngspice has no periodic noise analysis and its devices are silent in transient, so the kick's ring is set against the tank noise of .noise at the start-up bias. The envelope error is large because the tank's 0.4 ns time constant smooths the 120 ps steps. The model's sweep of pulse rate (1 to 50 Mpulse/s) and temperature (-20 to 85 C) at each process is in doc/model_sweep.md (`make model-sweep`).

![envelope against the ideal shape](envelope_model.png)

## Sequencer

pulse_seq (rtl/pulse_seq.sv) raises en, waits WARMUP cycles (100, the pin table's 0.5 us at 200 MHz) and then fires trig every `rate` cycles, high for rate/2 cycles rounded down. pol is set one cycle before trig rises and changes only after trig has fallen, so the pins see 5 ns of set-up and half a period of hold. Polarity comes from a PRBS-7 (x^7 + x^6 + 1) in test mode, or from a valid and ready handshake, and a period with no valid bit sends no trigger.

| Port | Direction | Function |
|---|---|---|
| clk | input | 200 MHz |
| rst_n | input | asynchronous reset, low clears every register and output, release synchronous to clk |
| start | input | high runs the sequence, low drops en and returns to the reset state |
| rate[7:0] | input | clock cycles a pulse, 4 (50 Mpulse/s) to 200 (1 Mpulse/s), clamped to that range |
| test_mode | input | pol from the PRBS-7 |
| data_valid, data_bit | input | polarity bit and its valid flag |
| data_ready | output | high in the cycle in which the bit is taken |
| en, trig, pol | output | to the pulser's pins |

The self-checking Icarus bench (benches/seq/) compares every output in every cycle with a reference model written in absolute cycle numbers, over rates 4, 5 and 200 and an out-of-range rate, both data modes with an underrun, start dropped mid-pulse and reset mid-run, and counts unknown outputs after reset. The stock ORFS flow for ihp-sg13g2 (flow/, benches/flow.py) routes it with no violation, and the timing at the slow and fast Liberty corners with a 5% derate leaves 2.79 and 3.51 ns of setup slack and 0.099 and 0.153 ns of hold slack (sign-off run of commit 277bdae).

## Open items

The pending list (signoff/pending) holds these cases, with their figures:
- The output peak at ff, best-case passives, 1.08 V and -20 C is 144.5 mV, and 125.5 mV there with iref 9 uA, under the 150 mV that a good pulse needs. The kick drive and the swing follow vdd (doc/design_notes.md, output swing against supply).
- The tank node reaches 1.614 V at ss, 1.32 V and -20 C with iref 11 uA, over the 1.6 V safe-operating limits.
- Thirty mismatch samples give a mean - 3 sigma of 146.2 mV for the slow peak and a mean + 3 sigma of 1.601 V for the fast tank node (doc/mismatch.md).
- The tank's common mode still follows vdd, the output sinks run in triode during the window, and the kick drive follows vdd. First cuts of a centre-tap rail and of a buffer for a lower common mode were built and left out (doc/design_notes.md).
- The envelope falls at the tank's own rate, so the spectrum stands above the IEEE 802.15.4 HRP channel 11 mask.
- The pattern bench takes more than a third of its 20-minute time-out at slow and fast.

## Regenerating

    make plots

This runs `python3 benches/plot_datasheet.py build/signoff/pulser`, which writes pulse_corners.png, startup_corners.png, trim_fc.png and envelope_model.png into doc/, and `python3 benches/datasheet_tables.py build/signoff/pulser --write doc/datasheet.md`, which rewrites the electrical table, both from the last full sign-off run. The figures here were drawn from the sign-off run of commit 277bdae with `--run-label "sign-off run of commit 277bdae"`.
