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

The design is a first cut. Every block exists as a transistor circuit and the logic runs in ngspice through d_cosim, but the whole corrector does not correct yet. The table below gives every figure measured so far.

| Figure | Value | Run | Source |
|---|---|---|---|
| Output duty, 2 GHz, 35% input, after 400 cycles | 88.2% (limit 48 to 52%, not met) | `signoff sim signoff/mundcc.toml correct --corner tt --samples 0 --at fin=2e9 --at duty_in=35` | schematic |
| Duty at code 128 and code 255, in reset | 40.3% and 41.7% | same run (probe_duty_pct, end_duty_pct) | schematic |
| Code frozen by cycle 400 | no (final code 230) | same run | schematic |
| CPU time of one correct run, tt, 2 GHz | 172 s | same run (cpu_s) | schematic |
| CPU time of one correct run, ss_cold, 1 GHz | not run yet | | |
| Bias line settling to 0.1%, tt | 1.7 µs after ibias | `benches/bias_settle.sp` at tt | schematic |
| Control logic with a comparator answering 200 ps after the strobe | freezes at cycle 308, and at both end stops at cycle 292 | `make pytest` (tests/test_control.py, Verilator) | RTL |

One correct run costs 172 CPU-seconds at tt and 2 GHz, within the budget of 3 CPU-minutes a run. The 1 GHz run at ss_cold, which is expected to be the longest, has not been timed.

Every row not met, every part not built and the four planted faults are listed in `signoff/pending`.

## 2. Use

| Command | Does |
|---|---|
| `make demo` | runs the typical correction (2 GHz, 35% input) and writes `doc/correct_tt_2g_35.png`, the duty of clk_out over the run |
| `make test` | runs the pytest suite and `signoff run` on every configuration in `signoff/` |

The project needs ngspice 45 with libngspice, Verilator, Python 3 with numpy, matplotlib and pytest, and the sign-off command `signoff` with the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that every failure is on the pending list.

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
