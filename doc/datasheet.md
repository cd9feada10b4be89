# Pulser: duty-cycled LC pulse oscillator, IHP SG13G2

The pulser is a bi-phase impulse-radio pulse source for IHP SG13G2. Each rising edge on trig fires one pulse, about 2 ns long, at an 8 GHz carrier into a 100 ohm differential antenna. An LC tank sets the carrier, and a three-bit capacitor bank trims it once per process corner. The envelope is shaped by a tail current that steps through 1, 3, 7 and 15 units and back, and a kick on one tank node, selected by the pol bit latched at the trigger, sets the polarity. The tank's centre tap sits on its own regulated rail near 1.13 V. Between pulses only the bias mirror and the rail draw current (0.59 uA at typ), and with en low only the rail's 20 nA reference core and leakage do. A synthesisable sequencer, pulse_seq, drives trig, pol and en from a 200 MHz clock.

| Main figure | Value | Limit |
|---|---|---|
| Centre frequency after trim | 7.98 to 8.02 GHz | 7.6 to 8.4 GHz |
| -10 dB band | 7.10 to 8.90 GHz, at least 1.56 GHz wide | within 6 to 10 GHz, at least 0.5 GHz wide |
| Differential peak output at slow | 241.6 mV (182.3 to 285.5 mV over the crossings and iref ends) | at least 150 mV |
| Trigger to 90% of peak envelope | at most 0.94 ns (0.96 ns at ss, 1.08 V, 85 C at 9 and 10 uA) | at most 1.0 ns |
| Energy a pulse at typ | 13.3 pJ | at most 30 pJ |
| Off current at fast, en low | 791 nA | at most 1 uA |
| Idle current, en high | 0.59 uA at typ, 0.32 uA at slow, 1.90 uA at fast | at most 2 uA |
| Centre-tap rail | 1.12 to 1.18 V idle, 1.06 to 1.13 V at 45 uA where it regulates, at least 50 degrees of phase margin | 1.05 to 1.20 V, at least 45 degrees |
| Average power at 1 Mpulse/s (model estimate) | 22.9 to 32.6 uW | at most 40 uW |

These are the extremes over the typ, slow and fast corners, from the full sign-off run of commit 19870db (2026-12-23, clean-clone CI, SIGNOFF PASS), and the peak's range from the crossing record. Every transistor-level figure of that run simulates the drawn core as extracted (capacitance only) with the other six blocks as schematics and estimated wire loads. The full table is under Electrical characteristics.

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
The tank's centre tap sits on ct_rail, a regulated rail near 1.13 V that does not follow vdd (in dropout below about 1.15 V of supply). Its reference is a delta-Vbe core on npn13G2 at about 20 nA a branch, which stays on with en low and starts from a power-up through a start-up that compares a copy of the core's current with a leak; its amplifier and pass are gated by en, and en low discharges the 40 pF on ct, which then charges within 10 mV of its final value 400 ns after en rises, once the reference has started (50 us after power-up). Every other bias line comes from the external iref through a mirror in bias_gen, and en low gates that mirror off. The reference is a stack of six unit devices (2.9 um2), which holds the sigma of each mirrored current to 2.7 to 4.8% (30 kit mismatch samples a corner, schematic). A small copy of iref on vb_dly against a weak pull-up detects a missing iref, a delay timed by a copy of vb_buf waits for the lines to settle, and a hold keeps ready low while vb_tail still rises after iref was missing; ready (en and these) arms the trigger and the kick. With iref missing no trigger fires and nothing stays latched, and when iref ramps from 0 to 10 uA over 1 us, ready rises only once iref has reached 10 uA (iramp bench). The only block other than the rail's core that must start up by itself is the LC oscillator, and it does so in every pulse. The kick leaves a ring on the tank, and the cross pair then grows it to its peak. The figure below shows that growth at each corner (pulse bench, sign-off run of commit 19870db, extracted core). The tank envelope rises at the kick, grows as the tail steps engage and decays after they are released, and the output reaches 90% of its peak envelope within 0.53 to 0.94 ns of the trigger.

![tank start-up](startup_corners.png)

## Pins

| Pin | Direction | Function | Input capacitance, typ / slow / fast |
|---|---|---|---|
| trig | input | rising edge fires one pulse, high for at least 1 ns | 11.6 / 11.4 / 11.8 fF |
| pol | input | polarity, set up 0.3 ns before and held 0.3 ns after the trig rising edge | 6.0 / 5.8 / 6.2 fF |
| en | input | high biases the circuit and the centre-tap rail, first trigger at least 0.6 us after en rises, held low while vdd ramps and for at least 50 us after | 13.6 / 12.7 / 14.5 fF |
| trim2..trim0 | input | static trim code, code 0 is the highest frequency | |
| iref | input | 10 uA reference current (9 to 11 uA), sunk into the pin and returned to vss | |
| outp, outn | output | differential pulse into a 100 ohm antenna | |
| vdd, vss | supply | 1.08 to 1.32 V | |

At ss, worst-case passives, -20 C and iref 9 uA, ready rises 464 to 518 ns after en over ten mismatch samples at 1.08 V and ten at 1.32 V, so a first trigger 0.5 us after en can be lost there. A trigger 0.6 us after en fired a pulse of 188.8 to 225.1 mV in every run with no polarity error, 82 ns after the latest ready (wakeup bench, `signoff sim wakeup --corner slow --at vdd=1.08,1.32 --at iref=9e-6 --at wait=6e-7 --samples 10` on 2026-12-23, extracted core).

iref outside 9 to 11 uA is outside the operating conditions, and the pulse follows it: every tail and buffer current scales with iref, and ready does not refuse a low iref. With iref at 6 uA the smaller peak of a kicked pulse pair is 124.7 mV at slow and 155.8 mV at fast, and at 13 uA it is 259.7 and 265.9 mV with the highest tank node at 1.417 V (kick bench at trim code 3, `signoff sim kick --at iref=...` on 2026-12-23, extracted core). Below about 3 uA the missing-iref detector holds ready low and no trigger fires. After iref returns, ready rises 290 to 307 ns later in the noiref bench at typ, slow and fast (ready_delay_ns, `signoff sim noiref` on 2026-12-23), and 431 ns later in the worst case run, at slow with en toggled while iref was missing (scratch run); the first trigger after iref returns should therefore wait at least 0.6 us, as after en.

The input capacitance is Im(I)/(2 pi f V) of a 100 MHz AC source on the pin alone, at the idle operating point with en high, trig low and pol high (pins bench, extracted core, sign-off run of commit 19870db). The en pin now also drives the rail's enable, discharge and amplifier switches.

With pol high the first lobe of v(tp) - v(tn) larger than 5% of the tank peak is positive. The tank stays below 10% of the smallest pulse peak from 1.64 ns (fast), 1.74 ns (typ) and 2.07 ns (slow) after each trigger (pattern bench, ringdown_ns, sign-off run of commit 19870db). The ringdown row looks at the tank in the 1 ns before each trigger, so it holds for trigger periods of 3.1 ns and longer. That figure is read from the ring-down of the 50 Mpulse/s pattern, and no pattern was run at a shorter period. The sequencer's own shortest period is 20 ns.

## Operating conditions

| Condition | Value |
|---|---|
| Supply vdd | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| Reference current iref | 10 uA nominal, 9 to 11 uA, from its own supply |
| Load | 100 ohm between outp and outn, 50 fF from each to ground |
| Input edges | 50 ps, through a kit buffer cell |
| Trim code | chosen once per process corner at 1.2 V and 27 C, then held across supply and temperature |
| Power-up | en low while vdd ramps and for at least 50 us after it reaches its range |

The rail's reference core starts by itself after power-up, and until it has, en does not charge ct. After a 1 us ramp of vdd from 0 V with en rising at its end, ct is within 10 mV of its level 12.3 us later at typ, 18.4 us at slow and 6.8 us at fast, and at most 23.95 us over 30 mismatch samples at slow (rows rail_powerup and rail_powerup_mismatch_slow, `signoff sim rail_powerup` on 2026-12-23, schematic rail). Raising en sooner than 50 us after power-up fails, because the rail is still discharged and the first pulses are lost. ready does not watch the rail.

## Electrical characteristics

The table below is generated from spec/values.csv of the sign-off run of commit 19870db by `python3 benches/datasheet_tables.py build/signoff/pulser --write doc/datasheet.md`. Min and max are taken over every corner and sample listed, and typ is the figure at the typical corner alone. In the source column, "extracted core" means the drawn core as extracted with the other blocks as schematics, "model" the Python model with parameters from block simulations at the same corner, "RTL in Icarus" the sequencer's logic bench and "routed sequencer" the sequencer after the stock flow. Rows marked stretch gate nothing.

<!-- electrical table: benches/datasheet_tables.py -->
| Row | Parameter | Measured at | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|---|
| fc_trimmed | Centre frequency after trim, (f_high + f_low)/2 of the -10 dB band | typ; slow; fast | 7.983 | 7.983 | 8.021 | GHz | at least 7.6, at most 8.4 | extracted core |
| bw_10db | -10 dB bandwidth of one pulse | typ; slow; fast | 1.563 | 1.763 | 1.798 | GHz | at least 0.5 | extracted core |
| f_low_10db | Lower -10 dB edge | typ; slow; fast | 7.101 | 7.101 | 7.239 | GHz | at least 6 | extracted core |
| f_high_10db | Upper -10 dB edge | typ; slow; fast | 8.803 | 8.864 | 8.901 | GHz | at most 10 | extracted core |
| vpk_slow | Differential peak output into 100 ohm | slow | 241.6 |  | 241.6 | mV | at least 150 | extracted core |
| t90 | Trigger edge to 90% of the peak envelope | typ; slow; fast | 0.5273 | 0.6409 | 0.9369 | ns | at most 1 | extracted core |
| energy | Supply energy from trigger to the return to the off state | typ | 13.35 | 13.35 | 13.35 | pJ | at most 30 | extracted core |
| off_current | Supply current with enable low, bench reference excluded | fast | 790.7 |  | 790.7 | nA | at most 1000 | extracted core |
| polarity | Polarity errors in a 32-pulse pseudo-random pattern at 50 Mpulse/s | typ; slow; fast | 0 | 0 | 0 |  | at most 0 | extracted core |
| ringdown | Tank envelope just before each trigger, as a share of the pulse peak | typ; slow; fast | 4.179e-07 | 1.335e-06 | 2.797e-06 | % | at most 10 | extracted core |
| polarity_mismatch | Polarity errors of a kicked pulse pair over mismatch samples | typ, 10 mismatch samples | 0 |  | 0 |  | at most 0 | extracted core |
| function_typ | Pulses of the pattern with the right polarity and at least 150 mV peak, typical corner | typ | 32 | 32 | 32 |  | at least 32 | extracted core |
| function | Pulses of the pattern with the right polarity and at least 150 mV peak | typ; slow; fast | 32 | 32 | 32 |  | at least 32 | extracted core |
| model_agreement | Model against transistors on the trimmed centre frequency | typ; slow; fast | 0.7913 | 0.7913 | 0.9638 | % | at most 3 | model |
| fc_untrimmed | Centre-frequency offset from 8 GHz at the middle trim code | typ; slow; fast | -2.323 | -1.015 | 0.1699 | % | none (stretch) | model |
| fc_after_trim | Centre-frequency offset from 8 GHz after trim | typ; slow; fast | -0.6764 | 0.5028 | 0.5028 | % | none (stretch) | model |
| envelope_error | RMS envelope error against the ideal weighted shape | typ; slow; fast | 31.41 | 36.71 | 39.65 | % | none (stretch) | model |
| polarity_error_probability | Estimated log10 probability of a polarity error, kick against tank noise from .noise | typ; slow; fast | -1.907e+04 | -1.907e+04 | -1.197e+04 |  | none (stretch) | model |
| avg_power | Average power at 1 Mpulse/s | typ; slow; fast | 22.86 | 26.03 | 32.58 | uW | at most 40 (stretch) | model |
| logic_bench | Failures of the sequencer's self-checking bench in Icarus | typ | 0 | 0 | 0 |  | at most 0 | RTL in Icarus |
| logic_reset | Unknown outputs after reset in Icarus | typ | 0 | 0 | 0 |  | at most 0 | RTL in Icarus |
| logic_route | Router violations of the sequencer in the stock flow | typ | 0 | 0 | 0 |  | at most 0 | routed sequencer |
| logic_setup_slow | Worst setup slack, slow corner, 5% derate | typ | 2.794 | 2.794 | 2.794 | ns | at least 0 | routed sequencer |
| logic_hold_slow | Worst hold slack, slow corner, 5% derate | typ | 0.0986 | 0.0986 | 0.0986 | ns | at least 0 | routed sequencer |
| logic_setup_fast | Worst setup slack, fast corner, 5% derate | typ | 3.511 | 3.511 | 3.511 | ns | at least 0 | routed sequencer |
| logic_hold_fast | Worst hold slack, fast corner, 5% derate | typ | 0.1528 | 0.1528 | 0.1528 | ns | at least 0 | routed sequencer |
| spurious_after_enable | Differential output after en is raised again with no trigger, below 10% of the 150 mV pulse floor | fast | 3.281e-06 |  | 3.281e-06 | mV | at most 15 | extracted core |
| idle_current | Supply current with en high between pulses, bench reference excluded | typ; slow; fast | 0.3234 | 0.586 | 1.901 | uA | at most 2 | extracted core |
| tank_voltage | Highest tank-node voltage during a pulse, against the 1.6 V safe-operating limits of the sg13_lv model cards | typ; slow; fast | 1.321 | 1.363 | 1.405 | V | at most 1.6 | extracted core |
| tank_voltage_fast_cold | Highest tank-node voltage at ff, 1.32 V and -20 C, the crossing with the largest swing above vdd | fast, -20 C | 1.39 |  | 1.39 | V | at most 1.6 | extracted core |
| t90_slow_hot | Trigger edge to 90% of the peak envelope at ss, 1.08 V and 85 C, the slowest crossing | slow, 85 C | 0.9593 |  | 0.9593 | ns | at most 1 | extracted core |
| polarity_mismatch_slow | Polarity errors of a kicked pulse pair over mismatch samples at slow, where the kick is weakest | slow, 10 mismatch samples | 0 |  | 0 |  | at most 0 | extracted core |
| swing_slow_mismatch | Smaller output peak of a kicked pulse pair at code 3 over mismatch samples at slow, printed beside the pair's polarity errors | slow, 10 mismatch samples | 192.2 |  | 218.2 | mV | at least 150 | extracted core |
| tank_fast_mismatch | Highest tank node of a kicked pulse pair at code 3 over mismatch samples at fast, against the 1.6 V safe-operating limits of the sg13_lv model cards | fast, 10 mismatch samples | 1.27 |  | 1.458 | V | at most 1.6 | extracted core |
| swing_slow_iref_low | Smaller output peak of a kicked pulse pair at slow with the bench reference at 9 uA, the low end of its operating range | slow iref=9e-06 | 191.4 |  | 191.4 | mV | at least 150 | extracted core |
| tank_fast_iref_high | Highest tank node of a kicked pulse pair at fast with the bench reference at 11 uA, the high end of its operating range | fast iref=1.1e-05 | 1.405 |  | 1.405 | V | at most 1.6 | extracted core |
| tank_slow_high_supply_iref_high | Highest tank node of a kicked pulse pair at ss, 1.32 V and -20 C with the bench reference at 11 uA | slow iref=1.1e-05 vdd=1.32 | 1.345 |  | 1.345 | V | at most 1.6 | extracted core |
| wakeup_vpk | Differential peak of the first pulse, triggered 0.5 us after en rises from the off state | slow | 227.7 |  | 227.7 | mV | at least 150 | extracted core |
| wakeup_polarity | Polarity errors of that first pulse, fired with pol high | slow | 0 |  | 0 |  | at most 0 | extracted core |
| kick_exclusive | Triggers of a pol sweep across the capture point where the number of kick gates above vdd/2 is not exactly one | slow | 0 |  | 0 |  | at most 0 | extracted core |
| kick_silent_gate | Highest peak of the kick gate that must stay off over that sweep, a third of vdd/2 at most, so its device stays well below threshold | slow | 25.38 |  | 25.38 | mV | at most 180 | extracted core |
| noiref_untriggered | Output pulses other than the one a trigger fires once iref has returned, over a record that removes iref, triggers, restores iref and triggers again after the 0.5 us wake-up | typ; slow; fast | 0 | 0 | 0 |  | at most 0 | extracted core |
| noiref_triggered | Pulses fired by the trigger after iref has returned, printed beside the untriggered count and the pulse's peak | typ; slow; fast | 1 | 1 | 1 |  | at least 1, at most 1 | extracted core |
| pin_cap_trig | Small-signal input capacitance of trig at 100 MHz in the idle state, for the datasheet's pin table | typ; slow; fast | 11.43 | 11.62 | 11.8 | fF | at most 20 | extracted core |
| pin_cap_pol | Small-signal input capacitance of pol at 100 MHz in the idle state | typ; slow; fast | 5.823 | 5.985 | 6.156 | fF | at most 20 | extracted core |
| pin_cap_en | Small-signal input capacitance of en at 100 MHz in the idle state | typ; slow; fast | 12.71 | 13.62 | 14.52 | fF | at most 20 | extracted core |
| vpk_fast_low_cold | Differential peak output at ff, best-case passives, 1.08 V and -20 C, the crossing with the smallest swing | fast, -20 vdd=1.08 C | 249 |  | 249 | mV | at least 150 | extracted core |
| t90_slow_hot_iref_low | Trigger edge to 90% of the peak envelope at ss, 1.08 V and 85 C with the bench reference at 9 uA | slow iref=9e-06, 85 C | 0.964 |  | 0.964 | ns | at most 1 | extracted core |
| rail_phase_margin | Worst phase margin of the centre-tap rail's loop at 0, 22.5 and 45 uA of DC load, the average of 50 Mpulse/s (schematic rail) | typ; fast | 67.8 | 67.8 | 82.12 | deg | at least 45 | schematic |
| rail_phase_margin_slow | Worst phase margin of the rail's loop at ss, worst-case passives and -20 C, at the supplies where it regulates (schematic rail) | slow vdd=1.2; slow vdd=1.32 | 50.06 |  | 54.41 | deg | at least 45 | schematic |
| rail_level_idle | Centre-tap rail with no load, inside the band that the tank node and the tail headroom allow (schematic rail) | typ; fast | 1.141 | 1.141 | 1.185 | V | at least 1.05, at most 1.2 | schematic |
| rail_level_idle_slow | Centre-tap rail with no load at ss, -20 C, at the supplies where it regulates (schematic rail) | slow vdd=1.2; slow vdd=1.32 | 1.12 |  | 1.123 | V | at least 1.05, at most 1.2 | schematic |
| rail_level_load | Centre-tap rail at 45 uA of load, the average of 50 Mpulse/s (schematic rail) | typ; fast | 1.079 | 1.079 | 1.126 | V | at least 1.05, at most 1.2 | schematic |
| rail_level_load_slow | Centre-tap rail at 45 uA of load at ss, -20 C, at the supplies where it regulates (schematic rail) | slow vdd=1.2; slow vdd=1.32 | 1.058 |  | 1.066 | V | at least 1.05, at most 1.2 | schematic |
| rail_settling | Distance of the rail from its en-high operating point 400 ns after en rises from the off state with the rail discharged (schematic rail) | typ; slow; fast | 4.255 | 8.759 | 8.759 | mV | at most 10 | schematic |
| rail_settling_slow_high | The same at ss, worst-case passives, 1.32 V and -20 C, the slowest start of a regulating rail (schematic rail) | slow vdd=1.32 | 7.13 |  | 7.13 | mV | at most 10 | schematic |
| iramp_first_pulse | Peak of the first pulse that fires while iref ramps from 0 to 10 uA over 1 us with en high and a trigger every 100 ns | slow; fast | 235.7 |  | 247 | mV | at least 150 | extracted core |
| iramp_polarity | Polarity errors of the pulses fired during and after that ramp | slow; fast | 0 |  | 0 |  | at most 0 | extracted core |
| iramp_untriggered | Output bursts of that record that do not follow a trigger | slow; fast | 0 |  | 0 |  | at most 0 | extracted core |
| iramp_ready_iref | Bench reference current when ready rises during that ramp, so that ready waits for the end of the ramp | slow; fast | 10 |  | 10 | uA | at least 9.9 | extracted core |
<!-- end of electrical table -->

Other figures of the same run, printed by the benches but not held by a row:

| Figure | typ | slow | fast | Source |
|---|---|---|---|---|
| Smallest pulse of the 32-pulse pattern | 223.5 mV | 218.2 mV | 238.9 mV | extracted core |
| Tank ring-down to 10% of the smallest peak (ringdown_ns) | 1.74 ns | 2.07 ns | 1.64 ns | extracted core |
| Kick ring one carrier period after the kick, ten mismatch samples | 175 to 232 mV | 100 to 141 mV | | extracted core |
| Pulse after iref returns (noiref) | 230.0 mV | 226.7 mV | 246.4 mV | extracted core |
| Time from iref's return to ready (noiref, ready_delay_ns) | 301.6 ns | 307.1 ns | 289.8 ns | extracted core |

The pattern bench runs the pulser from pulse_seq itself: the RTL runs in Icarus inside ngspice (d_cosim), and its en, trig and pol reach the pins through 50 ps bridges and kit buffer cells. The run starts with en low, waits the sequencer's 100-cycle warm-up (0.5 us) and fires 32 pulses at 50 Mpulse/s with PRBS-7 polarity.

The pulse and its energy spectrum at each corner, with the -10 dB band edges:

![pulse at each corner](pulse_corners.png)

## Channel 11

The pulse bench also holds each pulse to the IEEE 802.15.4 HRP UWB PHY's channel 11 (7987.2 MHz, 1331.2 MHz wide). The correlation is the normalised cross-correlation of the output, brought to complex baseband at 7987.2 MHz, with the standard's root-raised-cosine reference pulse (roll-off 0.5, Tp 0.75 ns), with the carrier phase free. The mask excess is the worst excess of the energy spectrum over the transmit mask (10 dB below its peak for 0.65/Tp < |f - 7987.2 MHz| < 0.8/Tp, 18 dB below beyond 0.8/Tp) from 3 to 13 GHz. The Gaussian error is the RMS difference of the output envelope and a Gaussian of sigma 0.33 ns fitted in time and peak, where either is above 5% of the peak. Figures from the clean-clone CI run of commit 8cd1b20 (same circuits as 19870db, extracted core):

| Figure | typ | slow | fast | Goal |
|---|---|---|---|---|
| Correlation peak | 0.948 | 0.952 | 0.947 | |
| Main lobe above 0.8 | 0.477 ns | 0.495 ns | 0.472 ns | at least 0.2 ns |
| Largest side lobe | 0.081 | 0.073 | 0.082 | at most 0.3 |
| Mask excess | +5.29 dB | +3.59 dB | +5.70 dB | at most 0 dB |
| Gaussian error (sigma 0.33 ns) | 11.5% | 10.0% | 12.1% | at most 15% |
| Sigma of a free Gaussian fit | 0.284 ns | 0.318 ns | 0.276 ns | |
| Trigger to the tank's last 10% point | 1.73 ns | 2.10 ns | 1.64 ns | at most 1.8 ns |

The reference-pulse test passes at every corner, but the spectrum stands 3.0 to 6.5 dB above the mask over the corners and the rows at other conditions of that run, and the ring-down misses its goal at slow. The envelope falls at the tank's own rate and rises from 10% to 90% in about 0.21 ns at typ, against 0.56 ns for the Gaussian. This is on the pending list. Until the envelope is shaped, the trim search still aims at 8.0 GHz.

## Trim

The pulse bench estimates the tank resonance of every code by AC at the corner's process, 1.2 V and 27 C, fires pulses at the best code and its neighbour, and keeps the code whose pulse lies closest to 8.0 GHz. The resonances below are those AC estimates (3-unit tail, extracted core, sign-off run of commit 19870db).

| Code | typ (GHz) | slow (GHz) | fast (GHz) |
|---|---|---|---|
| 0 | 8.270 | 8.232 | 8.293 |
| 1 | 8.135 | 8.082 | 8.180 |
| 2 | 8.015 | **7.955** | 8.075 |
| 3 | **7.902** | 7.827 | 7.970 |
| 4 | 7.805 | 7.715 | **7.880** |
| 5 | 7.692 | 7.595 | 7.782 |
| 6 | 7.595 | 7.490 | 7.692 |
| 7 | 7.490 | 7.378 | 7.603 |
| Chosen code | 3 | 2 | 4 |
| Pulse fc at the chosen code, 1.2 V, 27 C | 7.983 | 8.054 | 7.973 |

Untrimmed, at the middle code 3, the AC estimate spreads from 7.828 GHz at slow to 7.970 GHz at fast. With the followers' larger gates and the smaller fixed MIM the spread is narrower than before, and the pulse's spectral centre sits 0.9 to 1.2% above the AC estimate. The model picks one code lower than the pulse bench at typ and fast (2 and 3) and the same code at slow (2).

![fc against trim code](trim_fc.png)

## Crossings

The pulse and kick benches were also run at the crossings that the specification's ranges allow, at each process at both ends of the supply range and with iref at 9 and 11 uA, with the trim code chosen at the crossing's process, 1.2 V and 27 C (doc/crossings.md, `make crossings` at commit f902401, extracted core; the first three rows are the sign-off corners). Every crossing holds every row. The sink drain is the lowest drain voltage of the output sinks while the output envelope is above 10% of its peak, the follower gain the output peak over the tank peak, the unit current the top step's peak current over its eight units, and Q8 the tail current integrated while the top step is on.

| Crossing | Code | fc (GHz) | -10 dB band (GHz) | Peak (mV) | t90 (ns) | Tank node (V) | Latency (ns) | Sink drain (V) | Follower gain | Unit (uA) | Q8 (fC) | Kick ring (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 3 | 7.983 | 7.10 to 8.86 | 229.9 | 0.641 | 1.363 | 0.561 | 0.360 | 0.451 | 173 | 357 | 213 |
| ss, worst-case passives, 1.08 V, -20 C | 2 | 8.021 | 7.24 to 8.80 | 241.6 | 0.937 | 1.321 | 0.822 | 0.239 | 0.426 | 158 | 396 | 129 |
| ff, best-case passives, 1.32 V, 85 C | 4 | 8.003 | 7.10 to 8.90 | 235.9 | 0.527 | 1.405 | 0.437 | 0.443 | 0.459 | 189 | 344 | 286 |
| ss, worst-case passives, 1.08 V, 85 C | 2 | 8.026 | 7.24 to 8.81 | 199.9 | 0.959 | 1.271 | 0.858 | 0.274 | 0.428 | 152 | 422 | 93 |
| ff, best-case passives, 1.32 V, -20 C | 4 | 7.981 | 7.07 to 8.89 | 266.2 | 0.478 | 1.390 | 0.395 | 0.370 | 0.456 | 188 | 305 | 405 |
| ff, best-case passives, 1.08 V, 85 C | 4 | 7.944 | 7.05 to 8.84 | 199.7 | 0.664 | 1.265 | 0.579 | 0.372 | 0.455 | 176 | 372 | 180 |
| ss, best-case passives, 1.08 V, -20 C | 5 | 7.921 | 7.12 to 8.72 | 234.4 | 0.935 | 1.305 | 0.826 | 0.245 | 0.440 | 160 | 396 | 143 |
| ff, worst-case passives, 1.32 V, 85 C | 2 | 7.995 | 7.12 to 8.88 | 230.8 | 0.529 | 1.400 | 0.437 | 0.441 | 0.454 | 185 | 339 | 255 |
| ss, worst-case passives, 1.32 V, -20 C | 2 | 8.055 | 7.19 to 8.91 | 242.0 | 0.613 | 1.372 | 0.528 | 0.297 | 0.431 | 164 | 327 | 232 |
| ff, best-case passives, 1.08 V, -20 C | 4 | 7.931 | 7.04 to 8.82 | 249.0 | 0.642 | 1.314 | 0.560 | 0.323 | 0.466 | 177 | 350 | 260 |
| tt, 1.08 V, 27 C | 3 | 7.972 | 7.12 to 8.82 | 223.1 | 0.782 | 1.294 | 0.685 | 0.293 | 0.446 | 166 | 382 | 159 |
| tt, 1.32 V, 27 C | 3 | 8.013 | 7.13 to 8.90 | 241.7 | 0.566 | 1.379 | 0.476 | 0.356 | 0.450 | 176 | 332 | 266 |
| tt, 1.2 V, -20 C | 3 | 7.973 | 7.09 to 8.86 | 243.3 | 0.628 | 1.358 | 0.545 | 0.324 | 0.452 | 171 | 340 | 248 |
| tt, 1.2 V, 85 C | 3 | 7.983 | 7.11 to 8.86 | 207.3 | 0.665 | 1.360 | 0.579 | 0.399 | 0.449 | 175 | 378 | 177 |
| ss, worst-case passives, 1.08 V, 85 C, iref 9 uA | 2 | 8.024 | 7.25 to 8.80 | 182.3 | 0.964 | 1.257 | 0.860 | 0.294 | 0.421 | 141 | 400 | 93 |
| ss, worst-case passives, 1.08 V, -20 C, iref 9 uA | 2 | 8.016 | 7.24 to 8.79 | 219.4 | 0.941 | 1.304 | 0.825 | 0.258 | 0.420 | 144 | 373 | 126 |
| ff, best-case passives, 1.08 V, -20 C, iref 9 uA | 4 | 7.925 | 7.05 to 8.80 | 228.3 | 0.649 | 1.301 | 0.564 | 0.344 | 0.455 | 163 | 327 | 255 |
| ff, best-case passives, 1.32 V, 85 C, iref 11 uA | 4 | 8.005 | 7.08 to 8.93 | 247.6 | 0.518 | 1.409 | 0.431 | 0.426 | 0.470 | 205 | 361 | 295 |
| ff, best-case passives, 1.32 V, -20 C, iref 11 uA | 4 | 7.979 | 7.06 to 8.90 | 285.5 | 0.469 | 1.399 | 0.391 | 0.356 | 0.469 | 204 | 321 | 423 |
| ss, worst-case passives, 1.32 V, -20 C, iref 11 uA | 2 | 8.061 | 7.19 to 8.93 | 261.3 | 0.609 | 1.385 | 0.527 | 0.277 | 0.439 | 176 | 348 | 238 |

The output peak spans 182.3 mV (ss, worst-case passives, 1.08 V, 85 C, iref 9 uA) to 285.5 mV (ff, best-case passives, 1.32 V, -20 C, iref 11 uA), a ratio of 1.57 against the design's goal of 1.3, and the highest tank node is 1.409 V. The follower gain spans 0.420 to 0.470 against 0.451 at typ, and the unit current 141 to 205 uA against 173 uA; both miss their goals (within 5% and 10% of typ over corners and supply) and are listed under Open items.

### Latency

The latency from the trig edge to the output envelope's 50% point is 0.561 ns at typ. At typ it moves by -0.87 ns/V with the supply (0.685 ns at 1.08 V, 0.476 ns at 1.32 V) and by +0.32 ps/K with temperature (0.545 ns at -20 C, 0.579 ns at 85 C), and it spans 0.391 to 0.860 ns over every crossing (crossing runs above, extracted core). A ranging transmitter calibrates it against its own supply and temperature.

## Model estimates

The Python model (model/pulser_model.py) takes the tank inductance, the core's capacitance at every code, the tail staircase, the kick's ring and the tank noise from block simulations at each corner, and a whole-pulser pulse to compare with (model bench, sign-off run of commit 19870db). Every figure in this section is a model estimate, except the transistor fc that the agreement row compares against.

| Estimate (model) | typ | slow | fast |
|---|---|---|---|
| Model trim code | 2 | 2 | 3 |
| Model fc at that code | 8.040 GHz | 7.946 GHz | 8.014 GHz |
| Transistor fc at that code (extracted core) | 8.104 GHz | 8.021 GHz | 8.092 GHz |
| Model against transistors (limit 3%) | 0.79% | 0.94% | 0.96% |
| Offset from 8 GHz at code 3, untrimmed | -1.02% | -2.32% | +0.17% |
| Offset from 8 GHz after trim | +0.50% | -0.68% | +0.17% |
| RMS envelope error against the ideal 1, 3, 7, 15 shape | 36.7% | 31.4% | 39.7% |
| Kick ring at the end of the kick | 97 mV | 64 mV | 120 mV |
| Tank noise, RMS from .noise | 327 uV | 272 uV | 407 uV |
| log10 probability of a polarity error | -19070 | -11970 | -18960 |
| Average power at 1 Mpulse/s, iref included (stretch limit 40 uW) | 26.0 uW | 22.9 uW | 32.6 uW |

The polarity error probability is an estimate: ngspice has no periodic noise analysis and its devices are silent in transient, so the kick's ring is set against the tank noise of .noise at the start-up bias. The envelope error is large because the tank's 0.4 ns time constant smooths the 120 ps steps. The model's sweep of pulse rate (1 to 50 Mpulse/s) and temperature (-20 to 85 C) at each process is in doc/model_sweep.md (`make model-sweep`).

![envelope against the ideal shape](envelope_model.png)

## Sequencer

pulse_seq (rtl/pulse_seq.sv) raises en, waits WARMUP cycles and then fires trig every `rate` cycles, high for rate/2 cycles rounded down. The pin table's 0.6 us needs a WARMUP of at least 120 at 200 MHz. The default of 100 (0.5 us) is what the pattern bench runs at iref 10 uA, and at 9 uA with mismatch its first trigger can be lost. pol is set one cycle before trig rises and changes only after trig has fallen, so the pins see 5 ns of set-up and half a period of hold. Polarity comes from a PRBS-7 (x^7 + x^6 + 1) in test mode, or from a valid and ready handshake, and a period with no valid bit sends no trigger.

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

The self-checking Icarus bench (benches/seq/) compares every output in every cycle with a reference model written in absolute cycle numbers, over rates 4, 5 and 200 and an out-of-range rate, both data modes with an underrun, start dropped mid-pulse and reset mid-run, and counts unknown outputs after reset. The stock ORFS flow for ihp-sg13g2 (flow/, benches/flow.py) routes it with no violation, and the timing at the slow and fast Liberty corners with a 5% derate leaves 2.79 and 3.51 ns of setup slack and 0.099 and 0.153 ns of hold slack (sign-off run of commit 19870db).

## Open items

The pending list (signoff/pending) holds these cases, with their figures:
- The output peak spans a ratio of 1.57 over the corners, crossings and iref ends, against the goal of 1.3: nothing controls the top step's length, and the level at which it starts follows the kick.
- The follower gain falls 5.5% below typ at slow and 6.9% at ss, 1.08 V, -20 C with iref 9 uA, against within 5%.
- The tail unit current spreads from -12% to +9% of typ over corners and supply, against within 10%; its step switch runs in triode at slow.
- The kick's charge still comes from its gate drive on vdd.
- Below 9 uA of iref a weaker pulse still fires (124.7 mV at slow at 6 uA).
- The rail's no-load level reaches 1.209 V at ff, worst-case passives, 1.32 V, 85 C, over its 1.05 to 1.20 V band, and up to 1.271 V over thirty mismatch samples at fast; the tank node stays within its limits there.
- The envelope falls at the tank's own rate and rises too fast, so the spectrum stands 3.0 to 6.5 dB above the IEEE 802.15.4 HRP channel 11 mask. A first quench shortened the ring-down but widened the spectrum and is not in the pulser.
- The pattern bench takes more than a third of its 20-minute time-out, and the rail and new buffer made it slower (509 s against 442 s at typ).

## Regenerating

    make plots

This runs `python3 benches/plot_datasheet.py build/signoff/pulser`, which writes pulse_corners.png, startup_corners.png, trim_fc.png and envelope_model.png into doc/, and `python3 benches/datasheet_tables.py build/signoff/pulser --write doc/datasheet.md`, which rewrites the electrical table, both from the last full sign-off run. The figures here were drawn from the sign-off run of commit 19870db (the clean-clone CI run) with `--run-label "sign-off run of commit 19870db"`.
