# LC pulse oscillator for impulse radio (IHP SG13G2)

This IP produces bi-phase 8 GHz pulses for the transmitter of an impulse-radio sensor node. An LC tank sets the carrier, so the centre frequency follows the tank rather than inverter delays, and a three-bit capacitor bank trims it once per process corner. A trigger edge starts an NMOS cross-coupled oscillator from a known state. A four-step binary-weighted tail current shapes a Gaussian-like envelope, and a kick on one tank node, chosen by the polarity bit latched at the trigger, sets the phase. Source followers carry the tank to a 100 ohm differential antenna. Between pulses only the bias mirror conducts, and with the enable low nothing does.

```
 trig ──┬────────────► kick_drv ──kp,kn──┐        tank_ind (2.0 nH diff, Q 10, ct to vdd)
 pol ───┼────────────►  (pol flip-flop,  │           │            │
        │                one-shot)       │  ┌────────tp──────────tn────────┐
        │                   ▲ d2         └──┤  pulser_core                 │
        └──► env_gen ───────┘          cs ──┤  cross pair, 3-bit trim bank ├── trim2..0
             (run flip-flop, 4-tap         │  fixed MIM, kick pair        │
              starved delay line,          └────────tp──────────tn────────┘
              1-2-4-8 tail steps)                   │            │
 en ──► bias_gen ── vb_tail, vb_buf, vb_dly ──► out_buf (followers, switched sinks) ──► outp, outn ──[100 ohm]
 iref ─┘                       win (from env_gen) ──┘
```

## Results

All figures are from ngspice on the schematic, with the core's wire loads estimated, since the core is not drawn yet. Rows that the specification states on the extracted layout are therefore judged on the schematic for now. Unless marked, the figures come from the CI run (`.ci/run`, `signoff run signoff/pulser.toml`) of commit b3706f1 on 2026-12-21, whose verdict was SIGNOFF OPEN with every unmet item on the pending list. The trim code is chosen at the corner's process, 1.2 V and 27 C, and then held at the corner's own supply and temperature.

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| Trim code chosen | not 0 or 7 | 3 | 2 | 5 |
| Centre frequency after trim | 7.6 to 8.4 GHz | 8.030 | 7.996 | 7.994 |
| -10 dB band | within 6 to 10 GHz | 7.14 to 8.92 | 7.20 to 8.79 | 7.07 to 8.92 |
| -10 dB bandwidth | at least 0.5 GHz | 1.78 | 1.59 | 1.84 |
| Differential peak output | at least 150 mV at slow | 230 | 226 | 236 |
| Trigger to 90% of peak envelope | at most 1.0 ns | 0.648 | 0.929 | 0.545 |
| Energy a pulse (1) | at most 30 pJ at typ | 14.92 | | |
| Off current, en low | at most 1000 nA at fast | | | 494 |
| Polarity errors, 32-pulse pattern | 0 | 0 | 0 | 0 |
| Good pulses of the pattern | 32 | 32 | 32 | 32 |
| Smallest pulse of the pattern | | 216 mV | 199 mV | 247 mV |
| Tank residual before each trigger | at most 10% | 3e-6 % | 9e-7 % | 6e-6 % |
| Polarity errors, 10 mismatch samples | 0 | 0 | | |
| Kick ring one period after the kick | | 192 to 270 mV | | |
| Idle current, en high (project row) | at most 2 uA | 0.011 uA | | |
| Output after en returns (project row) | at most 15 mV | | | 0.0002 mV |

(1) From the CI run of commit 90d0be2 on 2026-12-21, whose benches integrate the supply charge for 30 ns after the trigger. At 30 ns the supply still draws 0.24 uA above its idle value, and the stretch from 10 to 30 ns adds 0.01 pJ. Every other figure of that run equals the one in the table.

The pulse at the typical corner (waveform and energy spectrum, from the same CI run):

![pulse at typ](doc/pulse_typ.png)

Not built yet, and listed in signoff/pending: the Python model, the sequencer logic and its flow, the drawn core, the planted faults that come with those parts, the crossing runs of the ranges and the datasheet.

## Running it

The main job fires one pulse at the typical corner, after the trim search, and prints its figures. It also writes the waveform and spectrum plot doc/pulse_typ.png.

    make pulse

The tests (measurement code, bench generators, gm/ID tables) run with

    make test

The project needs `ngspice` (45), the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with numpy, scipy, matplotlib and pytest, and `signoff`, the sign-off tool installed on the design machines. `signoff run signoff/pulser.toml` runs every bench at the typical, slow and fast corners and with mismatch, and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. CI (`.ci/run`) installs the Python packages, runs `make test`, prints the pending list and runs `signoff run` on each configuration in signoff/.

The CI run of commit b3706f1 took 580 s of wall time on 8 cores (about 46 minutes of CPU), and that of 90d0be2 took 544 s, against an aim of 30 minutes. The pattern bench took about 8 minutes a corner on one thread.

## Blocks

| Block | File | Contents |
|---|---|---|
| pulser_core | circuits/pulser_core.spice | cross-coupled pair, fixed MIM, 3-bit trim bank, kick pair |
| tank_ind | circuits/tank_ind.spice | lumped 2.0 nH differential inductor, 10 ohm loss, centre tap |
| env_gen | circuits/env_gen.spice | run flip-flop, starved delay line, step decoder, tail steps, buffer window |
| kick_drv | circuits/kick_drv.spice | polarity flip-flop, one-shot from tap d2, side select |
| bias_gen | circuits/bias_gen.spice | reference diode on iref, gated and decoupled bias lines |
| out_buf | circuits/out_buf.spice | NMOS followers with windowed mirror sinks |
| pulser | circuits/pulser.spice | top level, wiring and the core's estimated wire loads |

| Pin | Direction | Function |
|---|---|---|
| trig | input | rising edge fires one pulse, width at least 1 ns |
| pol | input | polarity, set up 0.3 ns before and held 0.3 ns after the trig rising edge |
| en | input | high biases the circuit, first trigger at least 0.5 us after en rises |
| trim2..trim0 | input | static trim code, code 0 is the highest frequency |
| iref | input | 10 uA reference current, sunk into the pin |
| outp, outn | output | differential pulse into a 100 ohm antenna |
| vdd, vss | supply | 1.08 to 1.32 V |

Devices are sized from gm/ID tables that `make gmid` generates into build/gmid/ (sizing/gmid.py sweeps sg13_lv_nmos and sg13_lv_pmos at the three sign-off corners).

## Benches

| Bench | Kind | Figures |
|---|---|---|
| pulse | command, benches/pulse.py | trim_code, fc_ghz, f_low_ghz, f_high_ghz, bw_ghz, vpk_mv, t90_ns |
| energy | deck, benches/energy.sp | energy_pj, idle_ua, settled_ua |
| offcur | deck, benches/offcur.sp | i_off_na, spurious_mv |
| pattern | deck and post script | polarity_errors, pulses_good, residual_pct |
| kick | deck and post script, ten mismatch samples | polarity_errors, kick_mv |

The measurement code (spectrum and band edges, envelope and t90, polarity by correlation, residual on the tank) is the package pulsemeas/, with its tests in tests/.

Design review findings and their coverage are in doc/design_review.rst, and the design failures met on the way in doc/design_notes.md.
