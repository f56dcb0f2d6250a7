# mundcc

mundcc is a self-calibrating duty-cycle corrector for the half-rate forwarded clock of an SG13G2 serial-link receiver. It takes a small-swing differential clock of 1 to 2 GHz with 35 to 65% duty and delivers a full-swing CMOS clock into 50 fF at 50 ± 2%, from 1.08 to 1.32 V and −40 to 105 °C, on sg13_lv devices.

An analog charge-pump loop corrects the duty first. An up/down counter driving an 8-bit current DAC then takes over, clocked at 1/16 of the input for coarse tuning and at 1/64 for fine tuning, after which the code is frozen and the charge pump and comparator are stopped (dynamic frequency scaling, after S. Han and J. Kim, "A CMOS Duty Cycle Corrector Using Dynamic Frequency Scaling for Coarse and Fine Tuning Adjustment", Journal of the Institute of Electronics Engineers of Korea, 2012, sections II and III).

```
 clk_in_p/n ──┬──► duty_amp ──► level_converter ──► clk_out (50 fF)
   (50 Ω)     │     ▲     ▲                           │
              │ vctrl_p/n  vdac_p/n                   └──► charge_pump
              │     │     │                                │ cap_p/n
              │     │   current_dac ◄── code[7:0] ──┐      ▼
              │     └──────────────── vctrl ◄───────┼── comparator ──► up
              └──► prescaler (own input stage, ÷4) ─┴─► control (SystemVerilog, d_cosim)
```

## 1. Status and results

The whole corrector corrects at the typical corner: from a 35% input at 2 GHz it ends at 50.13% with its code frozen. The corners, mismatch, the code-to-duty transfer of the forward path and the loop model are not closed yet, and nothing is drawn. Every figure below comes from the schematic (no layout exists), from one run without mismatch (`--samples 0`), made with the command in its row.

| Figure | Value | Run |
|---|---|---|
| Output duty after 400 cycles, tt, 2 GHz, 35% input | 50.13% (48 to 52%, met) | `make demo` (`signoff sim signoff/mundcc.toml correct --corner tt --samples 0 --at fin=2e9 --at duty_in=35`) |
| Code in that run | bracket 143 to 145 in reset, preset 141, frozen at cycle 337 with code 144 | same run |
| CPU time of one correct run, tt, 2 GHz | 109 s | same run (cpu_s) |
| CPU time of one correct run, ss_cold, 1 GHz, 65% input | 135 s (49.97%, not frozen, final code 2) | `signoff sim signoff/mundcc.toml correct --corner ss_cold --samples 0 --at fin=1e9 --at duty_in=65` |
| Analog loop alone, 35% input, 2 GHz, duty after 100 cycles | 49.47% (−40 °C) and 50.00% (105 °C) at tt; 41.33% at ss_cold, −40 °C (limit 47 to 53%, missed) | `signoff sim signoff/mundcc.toml analog_loop --corner tt --samples 0`, and `--corner ss_cold` |
| Supply power with the code frozen, tt, 2 GHz | 2.99 mW (at most 5 mW, met) | `signoff sim signoff/mundcc.toml power --corner tt --samples 0` |
| Phase margin of the pump's common-mode loop | 57.3° tt, 57.1° ss_cold, 57.7° ff_hot (at least 45°, met) | `signoff sim signoff/mundcc.toml cmfb --corner tt --samples 0`, and each corner |
| Additive jitter, 2 GHz, rms | 0.325 ps tt, 0.229 ps ss_cold (at most 0.5 ps); no figure at ff_hot, where no code gives 50% from a 65% input | `signoff sim signoff/mundcc.toml jitter --corner tt --samples 0`, and each corner |
| Logic leaves reset with code_init = 0, tt | reaches coarse tuning at cycle 33.4 | `signoff sim signoff/mundcc.toml reset_start --corner tt --samples 0` |
| Analog control with ana_sel low, in reset at code 128 | within 0.21 mV of neutral, every corner, 1 and 2 GHz, 35 and 65% | `signoff sim signoff/mundcc.toml forward --corner tt --samples 0`, and each corner |
| Duty in reset at code 128, tt, 2 GHz, 35% input | 45.84% at clk_out, 34.24% at the amplifier output (converter shift 11.6 points) | `signoff sim signoff/mundcc.toml forward --corner tt --samples 0 --at fin=2e9 --at duty_in=35` |
| DAC reach at tt (range bench) | widest from 35%: 57.19% and 60.39% at 1 GHz, clock stopped at 2 GHz; narrowest from 65%: 53.84% and 57.26% at 1 GHz (missed), 34.36% and 46.05% at 2 GHz (at −40 and 105 °C) | `signoff sim signoff/mundcc.toml range --corner tt --samples 0` |
| Bias lines settled to 0.1% after ibias turns on, tt | 1.67 µs | `signoff sim signoff/mundcc.toml bias_settle --corner tt --samples 0` |
| Control logic with a comparator answering 200 ps after the strobe | freezes at cycle 308, and at both end stops at cycle 292 | `make pytest` (tests/test_control.py, Verilator, RTL) |
| `.ci/run` on a clean clone with an empty HOME, 8 cores | green in 13.5 minutes wall; SIGNOFF OPEN, 7 of 26 rows met (correct_typical, freeze_typical, freeze_cycle_typical, power, cmfb_stability, neutral_offset, reset_start_coarse); the figures of the rows still open, at every corner with mismatch, are in `signoff/pending` | `.ci/run` (2026-12-22) |

**Minimum reset time.** Hold rst_n low for at least 2 µs after vdd and ibias are valid. The slowest bias line settles to 0.1% in 1.67 µs at tt (bias_settle above); calibration started earlier freezes a code that corrects the distortion at tail currents below their final value. The run that ramps the supply and releases rst_n at this time is not built yet and is listed in `signoff/pending`.

One correct run costs 109 CPU-seconds at tt and 2 GHz and 135 CPU-seconds at ss_cold and 1 GHz, within the budget of 3 CPU-minutes a run. The simulator settings behind these figures, and what they cost in accuracy (0.13 point at tt), are in the Design notes, section 1.15.

Every row not met, every part not built and the four planted faults are listed in `signoff/pending`, with what the last run saw.

## 2. Use

| Command | Does |
|---|---|
| `make demo` | installs the Python packages, builds the logic library, runs the typical correction (2 GHz, 35% input) and writes `doc/correct_tt_2g_35.png`, the duty of clk_out over the run |
| `make test` | installs and builds the same, runs the pytest suite and `signoff run` on every configuration in `signoff/` (what `.ci/run` calls) |

The project needs ngspice 45 with libngspice, Verilator, Python 3 with numpy, matplotlib and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. It also needs the sign-off command `signoff`, which judges the design against the locked limits; only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that every failure is on the pending list.

## 3. Files

| Folder | Holds |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the top cell `mundcc` |
| `rtl/` | control logic and its d_cosim wrapper |
| `benches/` | ngspice decks and the correct bench |
| `mundcc/` | duty measurement and the libngspice session |
| `sizing/` | gm/ID and delay tables and their generator |
| `signoff/` | sign-off configuration, locked limits and pending list |
| `doc/` | design review and design notes |
