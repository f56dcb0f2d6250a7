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

The whole corrector corrects at every corner on the schematic. From reset, with the counter preset three codes below its final value, the output duty after 400 input cycles lies within 48 to 52% at 1 and 2 GHz, for 35 and 65% inputs, at tt, ss_cold and ff_hot with three mismatch samples each. At 2 GHz the end codes of the DAC stop the clock, the code does not freeze within 400 cycles in most corner and mismatch runs, and the reach budget at 1 GHz does not hold a 3-sigma mismatch; these are listed in `signoff/pending`. The loop model, the logic sign-off and the layout are not built yet. Every figure below comes from the schematic (no layout exists), from one run without mismatch (`--samples 0`) unless it says otherwise, made with the command in its row. The figures of rows that `signoff run` judges are those of the `.ci/run` in the last row, which repeats each of these runs.

| Figure | Value | Run |
|---|---|---|
| Output duty after 400 cycles, tt, 2 GHz, 35% input | 50.23% (48 to 52%, met) | `make demo` (`signoff sim signoff/mundcc.toml correct --corner tt --samples 0 --at fin=2e9 --at duty_in=35`) |
| Code in that run | bracket 193 to 195 in reset, preset 191, frozen at cycle 321 with code 194 | same run |
| Output duty after 400 cycles, every corner with three mismatch samples, 1 and 2 GHz, 35 and 65% | 49.24 to 51.82% at 1 GHz, 48.53 to 51.70% at 2 GHz (48 to 52%, met); 14 of 18 values at 2 GHz within 49 to 51% | `signoff run signoff/mundcc.toml` (rows duty_1g, duty_2g) |
| Code frozen within 400 cycles, same runs | 1 of 18 at 1 GHz, 5 of 18 at 2 GHz (listed) | same run (rows freeze_1g, freeze_2g) |
| CPU time of one correct run, tt, 2 GHz | 150 to 160 s | correct run above (cpu_s) |
| Analog loop alone, 35% input, 2 GHz, duty after 100 cycles | 49.13 and 49.03% at tt, 49.59 and 49.15% at ss_cold, 48.80 and 48.52% at ff_hot (−40 and 105 °C; 47 to 53%, met) | `signoff sim signoff/mundcc.toml analog_loop --corner C --samples 0` |
| Supply power with the code frozen, tt, 2 GHz | 4.21 mW (at most 5 mW, met) | `signoff sim signoff/mundcc.toml power --corner tt --samples 0` |
| Phase margin of the pump's common-mode loop | 57.3° tt, 57.1° ss_cold, 57.7° ff_hot (at least 45°, met) | `signoff sim signoff/mundcc.toml cmfb --corner C --samples 0` |
| Additive jitter, 2 GHz, rms, estimate | 0.158 ps tt, 0.140 ps ss_cold, 0.187 ps ff_hot (at most 0.5 ps, met); the converter's latches and driver are left out of the estimate (design notes 1.20) | `signoff sim signoff/mundcc.toml jitter --corner C --samples 0` |
| Converter's own duty shift, in reset at code 128 | 0.06 to 1.17 points at tt and ff_hot, 1 and 2 GHz, 35, 50 and 65%, −40 and 105 °C (±3 points, met); at ss_cold within 0.8 points except at 2 GHz, 35 and 65%: −13.4 and +7.0 points at −40 °C, −15.4 and +8.6 at 105 °C (listed) | `signoff sim signoff/mundcc.toml forward --corner C --samples 0` (row converter_shift) |
| Largest duty step a code over the codes within 18 points of 50%, 50% input | 0.20 to 0.21 point at 1 GHz, 0.31 tt, 0.39 ss_cold and 0.30 ff_hot at 2 GHz (at most 0.4, met) | `signoff sim signoff/mundcc.toml code_sweep --corner C --samples 0` (row code_step) |
| Swept codes (20 of 256) that stop the clock, 50% input | none at 1 GHz; 4 tt, 9 ss_cold, 2 ff_hot at 2 GHz, all end codes (listed) | same run (row code_no_stop) |
| DAC reach, analog control neutral | see the reach budget below; at 2 GHz 72.14 to 74.88% widest and 25.29 to 29.19% narrowest at tt and ff_hot; the clock stops at ss_cold (listed) | `signoff sim signoff/mundcc.toml range --corner C --samples 0` |
| Analog control with ana_sel low, in reset at code 128 | within 0.05 mV of neutral, every corner, 1 and 2 GHz, 35 and 65% (±2 mV, met) | `signoff sim signoff/mundcc.toml forward --corner C --samples 0` (row neutral_offset) |
| Logic leaves reset with code_init = 0, tt | reaches coarse tuning at cycle 33.4 | `signoff sim signoff/mundcc.toml reset_start --corner tt --samples 0` |
| Bias lines settled to 0.1% after ibias turns on, tt | 1.67 µs | `signoff sim signoff/mundcc.toml bias_settle --corner tt --samples 0` |
| Control logic with a comparator answering 200 ps after the strobe | freezes at cycle 308, at both end stops at cycle 292, and the pump holds at each of 30 strobes | `make pytest` (tests/test_control.py, Verilator, RTL) |
| `.ci/run` on a clean clone with an empty HOME, 8 cores | green in 24.6 minutes wall (1478 s, of which `signoff run` 1455 s); SIGNOFF OPEN, 13 of 29 rows met (correct_typical, correct_corners, duty_1g, duty_2g, analog_loop, jitter, power, cmfb_stability, neutral_offset, code_step, freeze_typical, freeze_cycle_typical, reset_start_coarse); the rows still open are in `signoff/pending` with that run's figures | `.ci/run` (2026-12-22, commit 3663044) |

**Reach budget.** The DAC must bring a 35% input to 50% or more at its widening end, and a 65% input to 50% or less at its narrowing end, at 1 GHz, where a code moves the duty least. The table gives the range bench's duty at each end (nominal, at −40 and 105 °C), which includes the converter's own shift of 0.2 to 0.5 points at 1 GHz, and the spread of three mismatch samples at the corner's own temperature. The margin is the distance of the worse nominal figure from 50%.

| Corner | Widest from 35% | Narrowest from 65% | Margin | Mismatch sigma, widest / narrowest (3 samples) | Margin less 3 sigma |
|---|---|---|---|---|---|
| tt | 54.65 / 53.99% | 45.23 / 45.92% | 3.99 / 4.08 points | 2.6 / 1.8 points | −3.9 / −1.3 points |
| ss_cold | 58.33 / 56.56% | 41.31 / 43.07% | 6.56 / 6.93 points | 2.4 / 1.4 points | −0.6 / +2.6 points |
| ff_hot | 55.25 / 53.77% | 45.22 / 46.85% | 3.77 / 3.15 points | 3.1 / 2.3 points | −5.5 / −3.6 points |

The nominal margin at 1 GHz is at least 3.1 points at every corner, but it does not hold a 3-sigma mismatch: the spread of three samples (for example 52.3 to 57.2% widest at tt) is larger than the blocks' device sizes lead one to expect, and its source is not traced. The budget is listed as reach_budget_mismatch. The nominal figures come from `signoff sim signoff/mundcc.toml range --corner C --samples 0`, the spreads from `--samples 3 --at fin=1e9`. At 2 GHz the same codes move the duty twice as far, and the end codes stop the clock at ss_cold (design notes 1.18).

**Minimum reset time.** Hold rst_n low for at least 2 µs after vdd and ibias are valid. The slowest bias line settles to 0.1% in 1.67 µs at tt (bias_settle above); calibration started earlier freezes a code that corrects the distortion at tail currents below their final value. The run that ramps the supply and releases rst_n at this time is not built yet and is listed in `signoff/pending`.

One correct run costs 150 to 160 CPU-seconds at tt and 2 GHz, within the budget of 3 CPU-minutes a run, and `.ci/run` takes 24.6 minutes on 8 cores, within the 45 minutes allowed here but above the 30 minutes aimed at. The simulator settings behind these figures, and what they cost in accuracy (0.13 point at tt), are in the Design notes, section 1.15.

Every row not met, every part not built and the four planted faults are listed in `signoff/pending`, with what the last run saw.

## 2. Use

| Command | Does |
|---|---|
| `make demo` | installs the Python packages, builds the logic library, runs the typical correction (2 GHz, 35% input) and writes `doc/correct_tt_2g_35.png`, the duty of clk_out over the run |
| `make test` | installs and builds the same, draws the core, runs the pytest suite and `signoff run` on `signoff/mundcc.toml`, `da.toml` and `lc.toml` (what `.ci/run` calls) |
| `make layout` | draws the duty amplifier and the level converter into `build/gds/` |
| `make pictures` | draws the core and writes `doc/duty_amp_layout.png` and `doc/level_converter_layout.png` |
| `make crossings` | runs each block's shortest bench at the crossed corners and writes `doc/crossings.rst` (outside CI) |
| `make mismatch` | runs the pump-sense and comparator benches over 30 mismatch samples at tt and writes `doc/sense_mismatch.rst` (outside CI) |

The project needs ngspice 45 with libngspice, Verilator, Python 3 with numpy, matplotlib and pytest, KLayout with its Python module (named by `$PYTHON_EXE`), Magic, Netgen, and the IHP SG13G2 kit under `$PDK_ROOT`. It also needs the sign-off command `signoff`, which judges the design against the locked limits. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that every failure is on the pending list.

## 3. Files

| Folder | Holds |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the top cell `mundcc` |
| `rtl/` | control logic and its d_cosim wrapper |
| `benches/` | ngspice decks and the scripted benches (correct and supply ramp, code sweep, range, cmfb, jitter, crossings, sense mismatch) |
| `layout/` | one KLayout script a drawn block, the kit's PCells and layers, and the picture writer |
| `mundcc/` | duty measurement and the libngspice session |
| `sizing/` | gm/ID and delay tables and their generator |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `tests/` | pytest suite, control testbench, planted faults and test inputs |
| `doc/` | design review, design notes, the tables of the runs outside CI and the pictures |
