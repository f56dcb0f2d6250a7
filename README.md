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

Every part of the specification is built: the corrector on transistors, the drawn and extracted duty amplifier and level converter, the loop model with its agreement bench, the logic bench, the reset test, the stock OpenROAD flow of the control logic and the four planted faults. The logic takes the comparator's answer a full logic cycle after the strobe and acts on it at the end of the next window's dump, and only its state register is reset, through a synchronizer (design notes 1.33). The prescaler's input stage divides every edge of a 35 or 65% input at 2 GHz at every corner with mismatch, which it did not at ss_cold before (design notes 1.39). A faster comparator (a preamplifier before a double-tail latch) meets its own rows on a branch of its own; there, with the repaired prescaler, one run with mismatch ended at 47.41% because the pump's hold ripples at the clock's rate, so it waits for the sense path's repair (design notes 1.40). The sense path is traced: the model bench reads each pump window at 48, 50 and 52% in whole clock cycles and prints the duty at which it stands still, the pump_sense bench reads the drift of the hold and the comparator bench its kick, each with a row, all listed (design notes 1.44 and 1.45). A repaired pump and a comparator with a preamplifier met most of those rows in scratch copies and froze 5 of 6 nominal runs at 2 GHz, but stop the clock in the analog loop at ss_cold and lag in the loop, so they are not on the main line (design notes 1.46 and 1.47). The benches of the whole corrector share one deck and paused run in the package (`mundcc.corrector`). The datasheet is `doc/datasheet.rst`. From reset, with the counter preset three codes below its final value, the output duty after 400 input cycles lies within 48 to 52% at 1 and 2 GHz, for 35 and 65% inputs, at tt, ss_cold and ff_hot with three mismatch samples each. `signoff run` ends SIGNOFF OPEN: what it does not meet is listed in `signoff/pending` with its best figure. The open items are the DAC's reach and its end codes at 2 GHz, the converter's shift at ss_cold and 2 GHz, the freeze of the code within 400 cycles at the corners, the setup slack of the comparator's answer at the slow Liberty corner, the comparator's strobe-to-up delay at tt and ss_cold, the pump's sense error at ff_hot, three budgets and crossed-corner cases found outside CI, and the CI time.

Every whole-circuit figure below simulates the extracted duty amplifier and level converter (capacitance only), with the other blocks as schematics with estimated wire loads. Model figures come from the loop model with parameters taken from transistor benches at the same corner, and the logic figures from the RTL and the routed netlist. The figures are those of the `.ci/run` in the last row (commit b60ec50), from one run without mismatch unless the row says otherwise; each can be repeated with the command given.

| Figure | Value | Source | Run |
|---|---|---|---|
| Output duty after 400 cycles, tt, 2 GHz, 35% input | 50.27% (48 to 52%, met); bracket 187 to 189 in reset, preset 185, frozen at cycle 349 with code 189; 220 CPU-seconds | extracted core | `make demo` (`signoff sim signoff/mundcc.toml correct --corner tt --samples 0 --at fin=2e9 --at duty_in=35`) |
| Output duty after 400 cycles, every corner with three mismatch samples, 1 and 2 GHz, 35 and 65% | 49.20 to 50.94% at 1 GHz, 48.08 to 50.98% at 2 GHz (48 to 52%, met); 13 of 18 values at 2 GHz within 49 to 51% (stretch row duty_2g_tight) | extracted core | `signoff run signoff/mundcc.toml` (rows duty_1g, duty_2g) |
| Code frozen within 400 cycles, same runs | 6 of 18 at 1 GHz, 7 of 18 at 2 GHz (listed); no run ended at code 0 or 255 | extracted core | same run (rows freeze_1g, freeze_2g) |
| Analog loop alone, 35% input, 2 GHz, duty after 100 cycles | 49.25 and 49.09% at tt, 49.42 and 49.13% at ss_cold, 49.02 and 48.65% at ff_hot (−40 and 105 °C; 47 to 53%, met) | extracted core | `signoff sim signoff/mundcc.toml analog_loop --corner C --samples 0` |
| Supply power with the code frozen, tt, 2 GHz | 4.19 mW (at most 5 mW, met) | extracted core | `signoff sim signoff/mundcc.toml power --corner tt --samples 0` |
| Phase margin of the pump's common-mode loop | 57.1° to 57.7° at tt, ss_cold and ff_hot (at least 45°, met) | schematic (pump) | `signoff sim signoff/mundcc.toml cmfb --corner C --samples 0` |
| Additive jitter, 2 GHz, rms, estimate from .noise | 0.190 ps tt, 0.174 ps ss_cold, 0.222 ps ff_hot (at most 0.5 ps, met); duty amplifier alone 0.127 to 0.160 ps, level converter alone 0.118 to 0.154 ps | extracted core | `signoff sim signoff/mundcc.toml jitter --corner C --samples 0`; the blocks alone in `signoff run signoff/da.toml` and `lc.toml` |
| Converter's own duty shift, in reset at code 128 | −0.53 to +0.79 points wherever the clock runs (±3 points); at ss_cold, 2 GHz, 35 and 65% the clock stops at code 128 (listed) | extracted core | `signoff sim signoff/mundcc.toml forward --corner C --samples 0` (row converter_shift) |
| Analog control with ana_sel low, in reset at code 128 | −0.07 to +0.007 mV, every corner, 1 and 2 GHz, 35 and 65% (±2 mV, met) | extracted core | same bench (row neutral_offset) |
| Largest duty step a code within 18 points of 50%, 50% input | 0.24, 0.26 and 0.23 point at 1 GHz, 0.31, 0.37 and 0.33 point at 2 GHz (reltol = 1e-4), tt, ss_cold and ff_hot (at most 0.4, met) | extracted core | `signoff sim signoff/mundcc.toml code_sweep --corner C --samples 0` (row code_step) |
| Swept codes (20 of 256) that stop the clock, 50% input | none at 1 GHz; 6 tt, 12 ss_cold, 4 ff_hot at 2 GHz, all end codes (listed) | extracted core | same run (row code_no_stop) |
| DAC reach, analog control neutral | see the reach budget below; at 2 GHz 83.54/86.33% widest at tt, 80.61/77.54% and 19.20/22.89% at ff_hot; the end codes stop the clock at tt (narrowest) and ss_cold (listed) | extracted core | `signoff sim signoff/mundcc.toml range --corner C --samples 0` |
| Duty 200 cycles or more after freezing, supply ramped and rst_n released at the minimum reset time, tt, 2 GHz, 35% | 50.37% (48 to 52%, met); frozen at cycle 512 with code 189; 472 CPU-seconds | extracted core | `signoff sim signoff/mundcc.toml supply_ramp --corner tt --samples 0` |
| Calibration time at 1 GHz from code 128, worst over 35 to 65% inputs | 1.74 µs tt, 2.08 µs ss_cold, 2.05 µs ff_hot (at most 12 µs, met) | model | `signoff sim signoff/mundcc.toml model --corner C --samples 0` (row cal_time) |
| Duty moved by the code toggling in fine tuning, peak to peak, 2 GHz | 0.34 point tt, 0.52 ss_cold, 0.35 ff_hot (at most 0.8, met) | model | same run (row dither) |
| Model against transistors, tt, 2 GHz, 40% input, output duty at cycle 400 | 0.33 point, from preset 165 (at most 0.5, met) | model and extracted core | `signoff sim signoff/mundcc.toml agreement --corner tt --samples 0` |
| Logic bench against its reference model | no failure in 149,502 checks of 30 seeded runs, among them code_init moved in reset and answers at the latest time the constraints allow (met) | RTL | `make logic` (row logic_bench) |
| Reset test in Icarus | no unknown output in 11,136 checks, div_clk clocked in reset first (met) | RTL | `make logic` (row logic_reset) |
| Routed control logic, stock OpenROAD flow | 425 cells, no routing violation; setup slack −0.21 ns (listed, up to its capture with the StrongARM's 1.13 ns) and hold slack +0.11 ns at the slow corner, +0.48 and +0.07 ns at the fast corner, 5% derate (met) | routed netlist | `signoff sim signoff/mundcc.toml flow --corner tt` (rows flow_*) |
| Logic leaves reset with code_init = 0, tt | reaches coarse tuning at cycle 41.4, two logic cycles of the synchronizer included (at most 48, met) | extracted core | `signoff sim signoff/mundcc.toml reset_start --corner tt --samples 0` |
| Planted faults | all three of `signoff/mundcc.toml` caught (212 s): swapped pump steering fails analog_loop, a DAC unit source four times too wide fails dac_carry_dnl, a counter that wraps fails logic_bench; in `signoff/da.toml` a missing contact fails LVS | | same run (faults) |
| Pump's sense error, one fine window of 56 cycles at 2 GHz from a 48% clock | +0.05 point tt, −0.04 ss_cold, +0.74 ff_hot (±0.3 point, listed at ff_hot) | schematic (pump) | `signoff sim signoff/mundcc.toml pump_sense --corner C` |
| Duty of clk_out at which a pump window stands still, less 50%, 2 GHz, coarse / fine | +0.86 / +0.64 point tt, −0.46 / +0.96 ss_cold, +1.51 / +0.83 ff_hot (±0.3 point each, and ±0.3 between them, listed) | schematic (pump) | `signoff sim signoff/mundcc.toml model --corner C --samples 0` (rows sense_coarse, sense_fine, sense_difference) |
| Caps' differential from 0.3 ns after cp_en falls to the strobe, one fine window | +10.7 mV tt, +7.0 ss_cold, −7.0 ff_hot (±0.3 mV, listed) | schematic (pump) | `signoff sim signoff/mundcc.toml pump_sense --corner C` (row pump_hold) |
| Comparator, strobe to up for 1 mV beyond its offset from the pump's caps | 0.57 ns tt, 1.13 ns ss_cold, 0.41 ns ff_hot (at most 0.5 ns, listed at tt and ss_cold); offset 0.02 mV without mismatch | schematic (comparator) | `signoff sim signoff/mundcc.toml comparator --corner C` |
| Comparator's kick on the pump's 0.5 pF caps, from the strobe to 0.5 ns after it | −3.1 mV tt, −0.08 ss_cold (the decision comes after the 0.5 ns read), +5.3 ff_hot (±1 mV, listed) | schematic (comparator) | same run (row comparator_kick) |
| DAC bias line within 0.1% after ibias turns on | 1.67 µs tt, 1.94 µs ss_cold, 1.45 µs ff_hot (at most 2 µs, met) | schematic (bias) | `signoff sim signoff/mundcc.toml bias_settle --corner C` |
| DAC's major carry, code 127 to 128, against its mean step | −0.09 LSB tt, −0.002 ss_cold, −0.14 ff_hot (±0.5 LSB, met) | schematic (DAC) | `signoff sim signoff/mundcc.toml dac_step --corner C` (row dac_carry_dnl) |
| Input edges the prescaler loses, 2 GHz, 35 and 65% input, ten mismatch samples | none in 60 runs at tt, ss_cold and ff_hot (at most 0, met) | schematic (prescaler) | `signoff sim signoff/mundcc.toml prescaler --corner C --samples 10` (row prescaler_edges) |
| `.ci/run` on a clean clone with an empty HOME, 8 cores | green in 44.2 minutes wall, of which `signoff run` on `mundcc.toml` took 40 minutes for its rows and 4 for its faults; SIGNOFF OPEN for mundcc (26 of 40 rows met, the rest listed), SIGNOFF PASS for da and lc | | `.ci/run` (2026-12-24, commit b60ec50) |

**Schematic against extracted core.** The rows below moved by more than 0.3 points between the last `.ci/run` on the schematic (commit 3663044, estimated wire loads on every block) and the one above. The control logic changed between the two runs as well (fine tuning ends on its first reversal, design notes 1.24), so the moves of the duty rows come from both changes. Only ranges were kept of the schematic run.

| Row | Schematic (3663044) | Extracted core (646dc61) |
|---|---|---|
| duty_1g, every corner with mismatch | 49.24 to 51.82% | 49.18 to 51.18% |
| duty_2g, every corner with mismatch | 48.53 to 51.70% | 48.24 to 51.08% |
| analog_loop, ff_hot, −40 °C | 48.80% | 49.11% |
| dac_range_low, 1 GHz, widest from 35% (−40 / 105 °C) | 54.65 / 53.99% tt, 58.33 / 56.56% ss_cold, 55.25 / 53.77% ff_hot | 57.68 / 56.94% tt, 61.59 / 60.07% ss_cold, 58.16 / 56.55% ff_hot |
| dac_range_high, 1 GHz, narrowest from 65% (−40 / 105 °C) | 45.23 / 45.92% tt, 41.31 / 43.07% ss_cold, 45.22 / 46.85% ff_hot | 41.57 / 42.41% tt, 37.19 / 38.88% ss_cold, 41.79 / 43.69% ff_hot |
| dac_range_low and dac_range_high, 2 GHz, tt and ff_hot | 72.14 to 74.88% widest, 25.29 to 29.19% narrowest | 77.64 to 86.82% widest, 19.06 to 22.81% narrowest (the end code stops the clock at tt) |
| converter_shift, tt and ff_hot | 0.06 to 1.17 points | −0.53 to +0.79 points |

**Reach budget.** The DAC must bring a 35% input to 50% or more at its widening end, and a 65% input to 50% or less at its narrowing end, at 1 GHz, where a code moves the duty least. The table gives the range bench's duty at each end on the extracted core (at −40 and 105 °C), which includes the converter's own shift. The margin is the distance of the worse figure from 50%. The mismatch sigma comes from three samples on the schematic (commit 3663044) and was not rerun with the extracted core. The figures are from the `.ci/run` of commit 646dc61; the `.ci/run` of commit eb149de, with the repaired prescaler, read the same ends within 0.09 point (57.62 / 56.90%, 41.59 / 42.44% at tt; 61.50 / 60.00%, 37.27 / 38.93% at ss_cold; 58.09 / 56.49%, 41.84 / 43.72% at ff_hot).

| Corner | Widest from 35% | Narrowest from 65% | Margin | Mismatch sigma, widest / narrowest (3 samples, schematic) | Margin less 3 sigma |
|---|---|---|---|---|---|
| tt | 57.68 / 56.94% | 41.57 / 42.41% | 6.94 / 7.59 points | 2.6 / 1.8 points | -0.9 / +2.2 points |
| ss_cold | 61.59 / 60.07% | 37.19 / 38.88% | 10.07 / 11.12 points | 2.4 / 1.4 points | +2.9 / +6.9 points |
| ff_hot | 58.16 / 56.55% | 41.79 / 43.69% | 6.55 / 6.31 points | 3.1 / 2.3 points | -2.8 / -0.6 points |

The nominal margin at 1 GHz is at least 6.3 points at every corner on the extracted core, against 3.1 on the schematic, but with the sigma of the schematic samples it does not hold a 3-sigma mismatch at the widening end at tt nor at either end at ff_hot. The budget is listed as reach_budget_mismatch. No correct run of the last CI ended at code 0 or 255. At 2 GHz the same codes move the duty about twice as far, and the end codes stop the clock (design notes 1.18).

**Sense budget.** The duty error left by the sense path is the pump's sense error plus the comparator's offset read through the fine window. Over 30 mismatch samples at tt (`make mismatch`, `doc/sense_mismatch.rst`) the pump's sense error has a sigma of 0.51 point and the comparator's offset 7.3 mV, 0.16 point. Three sigma of the two together is 1.6 points of the 2-point tolerance, against 0.53 point in the plan's budget, so with the residual of the code step the budget does not close. The loop model gives the same picture: over 1000 draws of these two mismatches, 97.6% keep all four duties of the duty rows within 48 to 52% (`make model-sweeps` of 2026-12-23 with the logic's present windows, `doc/model_sweeps.rst`; 98.0% with the logic before). It is listed as sense_budget_mismatch.

**Minimum reset time.** Hold rst_n low for at least 2 µs after vdd and ibias are valid. The slowest bias line settles to 0.1% in 1.67 µs at tt and 1.94 µs at ss_cold (row bias_settle, at most 2 µs, in the `.ci/run` above), and calibration started earlier freezes a code that corrects the distortion at tail currents below their final value. The supply-ramp row above releases rst_n at this time.

**CI time.** The `.ci/run` above (commit b60ec50, 2026-12-24, clean clone, empty HOME, this machine's 8 cores with nothing else running) took 44.2 minutes wall, within the 60 minutes kept to here but not the 30 minutes that the specification aims at, so ci_time stays listed. `make test` runs the three configurations side by side: `mundcc.toml` with 8 runs at a time and `da.toml` and `lc.toml` with one each, whose jitter runs (7 to 15 minutes each) fill the cores that the whole corrector's last runs leave idle. The table below gives what each bench cost in that run, from its run folders (`python3 benches/ci_cost.py build/signoff/mundcc build/signoff/da build/signoff/lc`, which reads the start and end of every run and the CPU time that a bench prints). Wall time a run is close to CPU time for the single-threaded ngspice runs; the correct runs shared the cores with up to 9 other runs. The CPU time that `agreement` prints (324 s) exceeds its wall time (183 s), which was not traced further.

| Configuration | Bench | Runs | Wall s a run, least / most | CPU s a run, least / most (where printed) | Wall s in all |
|---|---|---|---|---|---|
| mundcc | correct | 45 | 86 / 392 | 91 / 300 | 11568 |
| mundcc | forward | 48 | 16 / 53 | not printed | 1763 |
| mundcc | code_sweep | 6 | 209 / 329 | 204 / 322 | 1567 |
| mundcc | jitter | 3 | 264 / 287 | not printed | 827 |
| mundcc | analog_loop | 6 | 94 / 165 | not printed | 793 |
| mundcc | fault swapped_pump_steering | 7 | 46 / 212 | not printed | 622 |
| mundcc | range | 12 | 19 / 66 | not printed | 532 |
| mundcc | model | 3 | 135 / 183 | 133 / 172 | 488 |
| mundcc | supply_ramp | 1 | 407 / 407 | 402 / 402 | 407 |
| mundcc | prescaler | 60 | 3 / 5 | not printed | 205 |
| mundcc | agreement | 1 | 183 / 183 | 324 / 324 | 183 |
| mundcc | flow | 1 | 140 / 140 | 110 / 110 | 140 |
| mundcc | power | 1 | 86 / 86 | not printed | 86 |
| mundcc | fault wrapping_counter | 2 | 36 / 37 | not printed | 73 |
| mundcc | reset_start | 1 | 65 / 65 | not printed | 65 |
| mundcc | comparator | 3 | 15 / 16 | not printed | 46 |
| mundcc | logic | 1 | 44 / 44 | not printed | 44 |
| mundcc | fault wide_dac_unit | 4 | 5 / 11 | not printed | 27 |
| mundcc | pump_sense | 3 | 6 / 9 | not printed | 23 |
| mundcc | dac_step | 3 | 5 / 5 | not printed | 16 |
| mundcc | cmfb | 3 | 1 / 1 | not printed | 2 |
| mundcc | bias_settle | 3 | 0 / 0 | not printed | 1 |
| mundcc | logic_reset | 1 | 0 / 0 | not printed | 0 |
| da | jitter | 3 | 375 / 783 | not printed | 1927 |
| da | fault missing_contact | 1 | 2 / 2 | not printed | 2 |
| lc | jitter | 3 | 393 / 755 | not printed | 1897 |

The runs took 388 run-minutes together, 325 of them in `mundcc.toml`, where the 45 correct runs of the locked rows take 193. A machine with 2 cores would need about 194 minutes, beyond the 120 that CI allows: that is a known limit of this CI, not met there. The cuts that cost no accuracy, each with its figure:

- Simulator settings of the correct bench: the trapezoidal rule at reltol = 1e-3 gives the typical run's duty within 0.000 point of a run at reltol = 1e-4 and cuts its CPU time by 28% against the settings before (design notes 1.36). The code sweep and the model bench keep Gear's rule, because the trapezoidal settings read the largest code step at ff_hot, 2 GHz 0.13 point higher (0.46 against 0.33 point).
- Faults: each runs only the bench of the row it must fail, besides its own set-up and the extraction of the drawn cells; the DAC unit four times too wide now fails dac_carry_dnl on the DAC bench (27 s in this run, where the model bench took 839 s in the `.ci/run` of commit 733f958); the swapped pump steering stays on analog_loop (622 s), because the shorter pump_sense row (23 s) does not pass without the fault at ff_hot.
- Order and sharing: the three configurations run side by side (above), and the drawn blocks' jitter runs overlap the whole corrector's rows.
- Search cycles: the bisection's seven probes are the fewest for a 2-code bracket. Probes set half a cycle before a div_clk edge (eight cycles each in place of eleven, 3% of a correct run) were tried at tt and ss_cold and not kept: two cycles after a jump of 64 codes the DAC had not settled, code 191 read 0.95 point low at tt and the bracket moved by four codes (design notes 1.43).

No row, corner or sample was dropped. The worst values and ranges that the report gives for every row run before read the same as in the run of commit eb149de. This run added the 50% pump windows to the model bench and the window's close to pump_sense; otherwise its 44.2 minutes and the 52.0 minutes of that run are the same benches on the same machine. The commits after b60ec50 change only the README, the design notes, the design review and the reasons in `signoff/pending`, with the figures of that run and, in the design notes, of scratch runs named as such; they were not run through `.ci/run` again.

Every row not met and every case found outside CI is listed in `signoff/pending`, with what the last run saw.

## 2. Use

| Command | Does |
|---|---|
| `make demo` | installs the Python packages, builds the logic library, draws the core, runs the typical correction (2 GHz, 35% input) and writes `doc/correct_tt_2g_35.png`, the duty and code of clk_out over the run |
| `make test` | installs and builds the same, runs the pytest suite and `signoff run` on `signoff/mundcc.toml`, `da.toml` and `lc.toml` (what `.ci/run` calls) |
| `make layout` | draws the duty amplifier and the level converter into `build/gds/` |
| `make pictures` | draws the core and writes `doc/duty_amp_layout.png` and `doc/level_converter_layout.png` |
| `make logic` | runs the logic bench (Verilator) and the reset test (Icarus) into `build/logic/` |
| `make curves` | runs the correct bench at five input duties and the code sweep at 1 and 2 GHz, tt, and writes `doc/transfer_tt.png` and `doc/code_tt.png` (outside CI) |
| `make model-sweeps` | runs the model bench at tt, then the loop model's calibration time against input duty and its yield over 1000 mismatch draws, into `doc/model_sweeps.rst` and `doc/cal_time_tt.png` (outside CI) |
| `make crossings` | runs each block's shortest bench at the crossed corners and writes `doc/crossings.rst` (outside CI) |
| `make mismatch` | runs the pump-sense and comparator benches over 30 mismatch samples at tt and writes `doc/sense_mismatch.rst` (outside CI) |

The project needs ngspice 45 with libngspice, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenSTA and the OpenROAD flow scripts (`$FLOW_HOME`), Python 3 with numpy, matplotlib and pytest, KLayout with its Python module (named by `$PYTHON_EXE`), Magic, Netgen, and the IHP SG13G2 kit under `$PDK_ROOT`. It also needs the sign-off command `signoff`, which judges the design against the locked limits. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that every failure is on the pending list.

## 3. Files

| Folder | Holds |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the top cell `mundcc` |
| `rtl/` | control logic, the capture of the comparator's answer that synthesis keeps whole, and the d_cosim wrapper |
| `benches/` | ngspice decks and the scripted benches (correct and supply ramp, code sweep, range, cmfb, jitter, model and agreement, logic, flow, crossings, sense mismatch), the plot scripts and the CI cost table (`ci_cost.py`) |
| `mundcc/` | duty measurement, the libngspice session and the loop model |
| `layout/` | one KLayout script a drawn block, the kit's PCells and layers, and the picture writer |
| `flow/` | configuration, constraints and track and routing set-up of the stock OpenROAD flow for the control logic |
| `sizing/` | gm/ID and delay tables and their generator |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `tests/` | pytest suite, logic benches and reference model, planted faults and test inputs |
| `doc/` | datasheet, design review, design notes, the tables of the runs outside CI and the pictures |
