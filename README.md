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

Every part of the specification is built: the corrector on transistors, the drawn and extracted duty amplifier and level converter, the loop model with its agreement bench, the logic bench, the reset test, the stock OpenROAD flow of the control logic and the four planted faults. The logic takes the comparator's answer a full logic cycle after the strobe and acts on it at the end of the next window's dump, and only its state register is reset, through a synchronizer (design notes 1.33). The prescaler's input stage divides every edge of a 35 or 65% input at 2 GHz at every corner with mismatch, which it did not at ss_cold before (design notes 1.39). The charge pump closes every window on whole clock pulses: a flip-flop on each side opens and closes its switches on an edge of clk_out, the n side taking the p side's choice half a period later; the logic ends integration half a logic cycle early, so a window integrates 6 or 54 input cycles and holds for a full logic cycle before the strobe, and the dump returns the caps to a level of its own (design notes 1.48 and 1.49). Coarse tuning locks on three alternating decisions or on two pairs of equal decisions in opposite directions. Calibration from code 128 is run to the freeze by the calibrate bench at ss_cold, 2 GHz, 35% (row calibrate_freeze) and at every corner, 1 and 2 GHz, 35 and 65% by `make calibrate` (`doc/calibration.rst`), where all twelve runs froze, within 0.63 µs at 2 GHz and 1.93 µs at 1 GHz, with the duty after the freeze within 49.40 to 50.11% (design notes 1.54). The sense path is traced: the model bench reads each pump window at 48, 50 and 52% in whole clock cycles and prints the duty at which it stands still, the pump_sense bench reads the drift of the hold and the comparator bench its kick, each with a row. The fine window meets its row at every corner and the coarse window at tt and ff_hot; at ss_cold the coarse window stands 0.78 point low, and in the pump_sense bench there the p side's choice reaches the n side's flip-flop 28 ps before its clock edge, too late for it, so the n side runs one pulse more (design notes 1.49 and 1.51). A faster comparator (a preamplifier before a double-tail latch) meets its own rows on a branch of its own but lags in the loop (design notes 1.47). The benches of the whole corrector share one deck and paused run in the package (`mundcc.corrector`). The datasheet is `doc/datasheet.rst`. From reset, with the counter preset three codes below its final value, the output duty after 400 input cycles lies within 48 to 52% at 1 and 2 GHz, for 35 and 65% inputs, at tt, ss_cold and ff_hot with three mismatch samples each, and at 2 GHz also at ff, 1.32 V, −40 °C (row duty_2g_ff_cold). `signoff run` ends SIGNOFF OPEN: what it does not meet is listed in `signoff/pending` with its best figure. The open items are the DAC's reach and its end codes at 2 GHz, the converter's shift at ss_cold and 2 GHz, the freeze of the code within 400 cycles at the corners, the setup slack of the comparator's answer at the slow Liberty corner, the comparator's strobe-to-up delay at tt and ss_cold and its kick, the pump's sense error, hold drift and coarse window at ss_cold, three budgets and crossed-corner cases found outside CI, and the CI time.

Every whole-circuit figure below simulates the extracted duty amplifier and level converter (capacitance only), with the other blocks as schematics with estimated wire loads. Model figures come from the loop model with parameters taken from transistor benches at the same corner, and the logic figures from the RTL and the routed netlist. The figures are those of the `.ci/run` in the last row (commit 1279a7e), from one run without mismatch unless the row says otherwise; each can be repeated with the command given.

| Figure | Value | Source | Run |
|---|---|---|---|
| Output duty after 400 cycles, tt, 2 GHz, 35% input | 49.74% (48 to 52%, met); bracket 187 to 189 in reset, preset 185, frozen at cycle 269 with code 187; 343 CPU-seconds | extracted core | `make demo` (`signoff sim signoff/mundcc.toml correct --corner tt --samples 0 --at fin=2e9 --at duty_in=35`) |
| Output duty after 400 cycles, every corner with three mismatch samples, 1 and 2 GHz, 35 and 65% | 48.59 to 50.47% at 1 GHz, 48.50 to 50.50% at 2 GHz (48 to 52%, met); 16 of 18 values at 2 GHz within 49 to 51% (stretch row duty_2g_tight) | extracted core | `signoff run signoff/mundcc.toml` (rows duty_1g, duty_2g) |
| Output duty after 400 cycles at ff, 1.32 V, −40 °C, bcs passives, 2 GHz, 35 and 65%, three mismatch samples | 49.45 to 50.80% (48 to 52%, met) | extracted core | same run (row duty_2g_ff_cold) |
| Code frozen within 400 cycles, duty_1g and duty_2g runs | 6 of 18 at 1 GHz, 7 of 18 at 2 GHz (listed); no run ended at code 0 or 255 | extracted core | same run (rows freeze_1g, freeze_2g) |
| Calibration from code 128 to the freeze, ss_cold, 2 GHz, 35% | frozen at cycle 1198 (0.60 µs) on code 182, 49.47% after the freeze (met); 630 CPU-seconds | extracted core | `signoff sim signoff/mundcc.toml calibrate --corner ss_cold --samples 0` (rows calibrate_freeze, calibrate_duty); every corner in `make calibrate` |
| Analog loop alone, 35% input, 2 GHz, duty after 100 cycles | 49.25 and 49.18% at tt, 49.12 and 49.07% at ss_cold, 49.29 and 49.12% at ff_hot (−40 and 105 °C; 47 to 53%, met) | extracted core | `signoff sim signoff/mundcc.toml analog_loop --corner C --samples 0` |
| Supply power with the code frozen, tt, 2 GHz | 4.92 mW (at most 5 mW, met; 0.08 mW of margin) | extracted core | `signoff sim signoff/mundcc.toml power --corner tt --samples 0` |
| Phase margin of the pump's common-mode loop | 50.4° tt, 49.2° ss_cold, 50.9° ff_hot (at least 45°, met) | schematic (pump) | `signoff sim signoff/mundcc.toml cmfb --corner C --samples 0` |
| Additive jitter, 2 GHz, rms, estimate from .noise | 0.191 ps tt, 0.174 ps ss_cold, 0.223 ps ff_hot (at most 0.5 ps, met); duty amplifier and level converter alone in `da.toml` and `lc.toml` (SIGNOFF PASS) | extracted core | `signoff sim signoff/mundcc.toml jitter --corner C --samples 0`; the blocks alone in `signoff run signoff/da.toml` and `lc.toml` |
| Converter's own duty shift, in reset at code 128 | −0.63 to +0.88 points wherever the clock runs (±3 points); at ss_cold, 2 GHz, 35 and 65% the clock stops at code 128 (listed) | extracted core | `signoff sim signoff/mundcc.toml forward --corner C --samples 0` (row converter_shift) |
| Analog control with ana_sel low, in reset at code 128 | −0.12 to −0.00003 mV, every corner, 1 and 2 GHz, 35 and 65% (±2 mV, met) | extracted core | same bench (row neutral_offset) |
| Largest duty step a code within 18 points of 50%, 50% input | 0.21, 0.25 and 0.24 point at 1 GHz, 0.30, 0.37 and 0.34 point at 2 GHz, tt, ss_cold and ff_hot (at most 0.4, met) | extracted core | `signoff sim signoff/mundcc.toml code_sweep --corner C --samples 0` (row code_step) |
| Swept codes (20 of 256) that stop the clock, 50% input | none at 1 GHz; 6 tt, 12 ss_cold, 4 ff_hot at 2 GHz, all end codes (listed) | extracted core | same run (row code_no_stop) |
| DAC reach, analog control neutral | see the reach budget below; at 2 GHz 92.30% widest at tt, −40 °C, 83.07/79.34% and 16.27/21.03% at ff_hot; the end codes stop the clock at tt and ss_cold (listed) | extracted core | `signoff sim signoff/mundcc.toml range --corner C --samples 0` |
| Duty 200 cycles or more after freezing, supply ramped and rst_n released at the minimum reset time, tt, 2 GHz, 35% | 49.54% (48 to 52%, met); frozen at cycle 334 with code 186; 621 CPU-seconds | extracted core | `signoff sim signoff/mundcc.toml supply_ramp --corner tt --samples 0` |
| Calibration time at 1 GHz from code 128, worst over 35 to 65% inputs | 1.68 µs tt, 1.50 µs ss_cold, 1.82 µs ff_hot (at most 12 µs, met) | model | `signoff sim signoff/mundcc.toml model --corner C --samples 0` (row cal_time) |
| Duty moved by the code toggling in fine tuning, peak to peak, 2 GHz | 0.35 point tt, 0.49 ss_cold, 0.31 ff_hot (at most 0.8, met) | model | same run (row dither) |
| Model against transistors, tt, 2 GHz, 40% input, output duty at cycle 400 | 0.40 point (49.72% model, 49.31% transistors), from preset 165 (at most 0.5, met) | model and extracted core | `signoff sim signoff/mundcc.toml agreement --corner tt --samples 0` |
| Logic bench against its reference model | no failure in 149,502 checks of 30 seeded runs, among them code_init moved in reset and answers at the latest time the constraints allow (met) | RTL | `make logic` (row logic_bench) |
| Reset test in Icarus | no unknown output in 11,136 checks, div_clk clocked in reset first (met) | RTL | `make logic` (row logic_reset) |
| Routed control logic, stock OpenROAD flow | 457 cells, no routing violation; setup slack −0.25 ns (listed, cp_en's half-cycle path; −0.20 ns from up to its capture) and hold slack +0.10 ns at the slow corner, +0.30 and +0.07 ns at the fast corner, 5% derate | routed netlist | `signoff sim signoff/mundcc.toml flow --corner tt` (rows flow_*) |
| Logic leaves reset with code_init = 0, tt | reaches coarse tuning at cycle 41.3, two logic cycles of the synchronizer included (at most 48, met) | extracted core | `signoff sim signoff/mundcc.toml reset_start --corner tt --samples 0` |
| Planted faults | all three of `signoff/mundcc.toml` caught (154 s): swapped pump steering fails analog_loop, a DAC unit source four times too wide fails dac_carry_dnl, a counter that wraps fails logic_bench; in `signoff/da.toml` a missing contact fails LVS | | same run (faults) |
| Pump's sense error, one fine window of 54 cycles at 2 GHz from a 48% clock | +0.27 point tt, +0.32 ss_cold, +0.09 ff_hot (±0.3 point, listed at ss_cold) | schematic (pump) | `signoff sim signoff/mundcc.toml pump_sense --corner C` |
| Duty of clk_out at which a pump window stands still, less 50%, 2 GHz, coarse / fine | −0.09 / −0.13 point tt, −0.78 / +0.04 ss_cold, −0.12 / +0.02 ff_hot (±0.3 point each, and ±0.3 between them; fine met, coarse and difference listed at ss_cold) | schematic (pump) | `signoff sim signoff/mundcc.toml model --corner C --samples 0` (rows sense_coarse, sense_fine, sense_difference) |
| Caps' differential over the last 0.5 ns before the strobe, one fine window | −0.0001 mV tt, +7.8 mV ss_cold, +0.0001 mV ff_hot (±0.3 mV, listed at ss_cold) | schematic (pump) | `signoff sim signoff/mundcc.toml pump_sense --corner C` (row pump_hold) |
| Comparator, strobe to up for 1 mV beyond its offset from the pump's caps | 0.57 ns tt, 1.13 ns ss_cold, 0.41 ns ff_hot (at most 0.5 ns, listed at tt and ss_cold); offset 0.02 mV without mismatch | schematic (comparator) | `signoff sim signoff/mundcc.toml comparator --corner C` |
| Comparator's kick on the pump's 0.5 pF caps, from the strobe to 0.5 ns after it | +3.1 mV tt, −0.08 ss_cold (the decision comes after the 0.5 ns read), +5.3 ff_hot (±1 mV, listed) | schematic (comparator) | same run (row comparator_kick) |
| DAC bias line within 0.1% after ibias turns on | 1.67 µs tt, 1.94 µs ss_cold, 1.45 µs ff_hot (at most 2 µs, met) | schematic (bias) | `signoff sim signoff/mundcc.toml bias_settle --corner C` |
| DAC's major carry, code 127 to 128, against its mean step | −0.10 LSB tt, −0.005 ss_cold, −0.14 ff_hot (±0.5 LSB, met) | schematic (DAC) | `signoff sim signoff/mundcc.toml dac_step --corner C` (row dac_carry_dnl) |
| Input edges the prescaler loses, 2 GHz, 35 and 65% input, ten mismatch samples | none in 60 runs at tt, ss_cold and ff_hot (at most 0, met) | schematic (prescaler) | `signoff sim signoff/mundcc.toml prescaler --corner C --samples 10` (row prescaler_edges) |
| `.ci/run` on a clean clone with an empty HOME, 8 cores | green in 73.4 minutes wall, above the 60 minutes kept to here (listed as ci_time); SIGNOFF OPEN for mundcc (30 of 43 rows met, the rest listed), SIGNOFF PASS for da and lc | | `.ci/run` (2026-12-25, commit 1279a7e) |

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

**Sense budget.** The duty error left by the sense path is the pump's sense error plus the comparator's offset read through the fine window. Over 30 mismatch samples at tt (`make mismatch` of 2026-12-23, run on the pump before the present one, `doc/sense_mismatch.rst`) the pump's sense error has a sigma of 0.51 point and the comparator's offset 7.3 mV, 0.16 point. Three sigma of the two together is 1.6 points of the 2-point tolerance, against 0.53 point in the plan's budget, so with the residual of the code step the budget does not close. In the loop model, with the model bench's parameters at tt for the present pump and these two sigmas, 99.8% of 1000 draws keep all four duties of the duty rows within 48 to 52% at cycle 400, and the worst duty of a draw lies between 47.85 and 51.67% (`make model-sweeps` of 2026-12-25 on the circuits of commit 1279a7e, `doc/model_sweeps.rst`; 97.6% with the pump and windows before). The sigmas themselves were not measured again on the present pump, so the budget stays listed as sense_budget_mismatch.

**Minimum reset time.** Hold rst_n low for at least 2 µs after vdd and ibias are valid. The slowest bias line settles to 0.1% in 1.67 µs at tt and 1.94 µs at ss_cold (row bias_settle, at most 2 µs, in the `.ci/run` above), and calibration started earlier freezes a code that corrects the distortion at tail currents below their final value. The supply-ramp row above releases rst_n at this time.

**CI time.** The `.ci/run` above (commit 1279a7e, 2026-12-25, clean clone, empty HOME, this machine's 8 cores) took 73.4 minutes wall, above the 60 minutes kept to here and the 30 minutes that the specification aims at, so ci_time stays listed. `make calibrate` and `make crossings` ran beside it at the lowest priority (nice 19): while the CI's runs held all 8 cores each of their runs took about 2 % of a core, and they ran in full only in the CI's last minutes, when fewer than 8 of its runs were left. `make test` runs the three configurations side by side: `mundcc.toml` with 8 runs at a time and `da.toml` and `lc.toml` with one each, whose jitter runs (8 to 17 minutes each) share the cores with the whole corrector's first runs. The table below gives what each bench cost in that run, from its run folders (`python3 benches/ci_cost.py build/signoff/mundcc build/signoff/da build/signoff/lc`, which reads the start and end of every run and the CPU time that a bench prints). Wall time a run is close to CPU time for the single-threaded ngspice runs, where a run did not share a core; up to 12 runs shared the 8 cores in the first 25 minutes. The CPU time that `agreement` prints (637 s) exceeds its wall time (372 s), which was not traced further.

| Configuration | Bench | Runs | Wall s a run, least / most | CPU s a run, least / most (where printed) | Wall s in all |
|---|---|---|---|---|---|
| mundcc | correct | 51 | 168 / 735 | 191 / 599 | 23100 |
| mundcc | code_sweep | 6 | 374 / 563 | 368 / 553 | 2821 |
| mundcc | forward | 48 | 11 / 38 | not printed | 1149 |
| mundcc | jitter | 3 | 349 / 386 | not printed | 1102 |
| mundcc | model | 3 | 266 / 371 | 242 / 335 | 990 |
| mundcc | range | 12 | 29 / 142 | not printed | 930 |
| mundcc | calibrate | 1 | 646 / 646 | 630 / 630 | 646 |
| mundcc | supply_ramp | 1 | 632 / 632 | 621 / 621 | 632 |
| mundcc | fault swapped_pump_steering | 7 | 39 / 153 | not printed | 445 |
| mundcc | analog_loop | 6 | 50 / 100 | not printed | 441 |
| mundcc | agreement | 1 | 372 / 372 | 637 / 637 | 372 |
| mundcc | prescaler | 60 | 3 / 6 | not printed | 236 |
| mundcc | power | 1 | 170 / 170 | not printed | 170 |
| mundcc | flow | 1 | 136 / 136 | 108 / 108 | 136 |
| mundcc | reset_start | 1 | 108 / 108 | not printed | 108 |
| mundcc | pump_sense | 3 | 17 / 29 | not printed | 73 |
| mundcc | fault wrapping_counter | 2 | 33 / 34 | not printed | 67 |
| mundcc | comparator | 3 | 18 / 20 | not printed | 56 |
| mundcc | logic | 1 | 40 / 40 | not printed | 40 |
| mundcc | fault wide_dac_unit | 4 | 6 / 12 | not printed | 29 |
| mundcc | dac_step | 3 | 6 / 7 | not printed | 19 |
| mundcc | cmfb | 3 | 1 / 2 | not printed | 5 |
| mundcc | bias_settle | 3 | 0 / 0 | not printed | 1 |
| mundcc | logic_reset | 1 | 0 / 0 | not printed | 0 |
| da | jitter | 3 | 512 / 993 | not printed | 2487 |
| da | fault missing_contact | 1 | 2 / 2 | not printed | 2 |
| lc | jitter | 3 | 486 / 983 | not printed | 2433 |

The runs took 642 run-minutes together; the 51 correct runs of the locked rows take 385 of them. Against the run of commit b60ec50 (44.2 minutes, 388 run-minutes) the correct runs cost about twice as much CPU a run: device evaluation is 90 % of a run's analysis time (ngspice's `rusage`), and the pump has 146 devices against 74; the same deck with the earlier pump took 139 s of analysis against 205 s over 150 closed cycles (design notes 1.50). A machine with 2 cores would need about 321 minutes, beyond the 120 that CI allows: that is a known limit of this CI, not met there. The cuts that cost no accuracy, each with its figure:

- Simulator settings of the correct bench: the trapezoidal rule at reltol = 1e-3 gives the typical run's duty within 0.000 point of a run at reltol = 1e-4 and cuts its CPU time by 28% against the settings before (design notes 1.36). The code sweep and the model bench keep Gear's rule, because the trapezoidal settings read the largest code step at ff_hot, 2 GHz 0.13 point higher (0.46 against 0.33 point).
- The forward and analog_loop benches take the same trapezoidal settings in place of Gear's rule at reltol = 1e-4: the 48 forward runs moved by at most 0.055 point and 0.006 mV, the six analog_loop runs by at most 0.06 point, and each run takes under a third of the analysis time (design notes 1.50). The forward runs took 1149 s in all against 3467 s in the run of commit eeb8655, the analog_loop runs 441 s against 1769 s, and the swapped pump steering's copy 445 s against 1508 s.
- Faults: each runs only the bench of the row it must fail, besides its own set-up and the extraction of the drawn cells; the DAC unit four times too wide fails dac_carry_dnl on the DAC bench (29 s in this run); the swapped pump steering stays on analog_loop, because the shorter pump_sense row does not pass without it at ss_cold.
- Order and sharing: the three configurations run side by side (above), and the drawn blocks' jitter runs overlap the whole corrector's rows.
- Search cycles: the bisection's seven probes are the fewest for a 2-code bracket. Probes set half a cycle before a div_clk edge (eight cycles each in place of eleven, 3% of a correct run) were tried at tt and ss_cold and not kept: two cycles after a jump of 64 codes the DAC had not settled, code 191 read 0.95 point low at tt and the bracket moved by four codes (design notes 1.43).

No row, corner or sample was dropped. The commits after 1279a7e change only the README, the datasheet, the design notes, the design review, the reasons in `signoff/pending`, the pictures, the tables of the runs outside CI and the two scripts that write them (crossings and calibration), the crossings configuration, none of which `signoff run` reads, the design-notes section that three comments of the benches cite, and a guard in the calibrate bench against a stop set in the past, with the shared run's duty reading bounded by an end of its own (the typical calibrate run read 49.7786% before and after it, design notes 1.54); they were not run through `.ci/run` again.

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
| `make crossings` | runs each block's shortest bench and the model bench's pump windows at the crossed corners and writes `doc/crossings.rst` (outside CI) |
| `make calibrate` | runs the calibrate bench from code_init 128 to the freeze at tt, ss_cold and ff_hot, 1 and 2 GHz, 35 and 65% input, six runs at a time, and writes `doc/calibration.rst` (outside CI; a run at 1 GHz takes about 45 CPU-minutes); `python3 benches/calibrate_table.py --from-runs` writes the table again from the runs left in `build/signoff/calibrate` |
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
