..
   ------------------------------------------------------------------------------
   datasheet.rst   mundcc duty-cycle corrector datasheet
   ------------------------------------------------------------------------------

======================================
mundcc self-calibrating duty corrector
======================================

1. Description
==============

mundcc restores the duty cycle of the half-rate forwarded clock of a serial
link receiver in IHP SG13G2, on sg13_lv devices. It takes a small-swing
differential clock of 1 to 2 GHz with 35 to 65 % duty and delivers a
full-swing CMOS clock into 50 fF.

A duty amplifier and a level converter form the forward path. Two loops act
on the amplifier through their own correction pairs. After reset an analog
loop integrates the output duty error on a differential charge pump and
drives the analog pair directly. A digital loop then reads the same pump
capacitors with a StrongARM comparator and steps an 8-bit current DAC, once
every 16 input cycles in coarse tuning and once every 64 in fine tuning
(dynamic frequency scaling, after S. Han and J. Kim, "A CMOS Duty Cycle
Corrector Using Dynamic Frequency Scaling for Coarse and Fine Tuning
Adjustment", Journal of the Institute of Electronics Engineers of Korea,
2012). The code is then frozen and the pump, comparator and logic clock are
stopped. The control logic is synthesisable SystemVerilog, clocked by a
quarter of the input clock from a prescaler with its own input stage.

.. code-block:: text

    clk_in_p/n ──┬──► duty_amp ──► level_converter ──► clk_out (50 fF)
      (50 Ω)     │     ▲     ▲                           │
                 │ vctrl_p/n  vdac_p/n                   └──► charge_pump
                 │     │     │                                │ cap_p/n
                 │     │   current_dac ◄── code[7:0] ──┐      ▼
                 │     └──────────────── vctrl ◄───────┼── comparator ──► up
                 └──► prescaler (own input stage, ÷4) ─┴─► control logic

2. Pins
=======

The top cell ``mundcc`` has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - clk_in_p, clk_in_n
     - input
     - CML clock, 0.8 V common mode, 200 mV peak differential, gate input
       with no termination
   * - clk_out
     - output
     - CMOS clock, rated into 50 fF
   * - ibias
     - input
     - 50 µA reference current, sunk by an NMOS diode inside
   * - rst_n
     - input
     - asynchronous reset, active low; calibration starts at its release
   * - code_init[7:0]
     - input
     - counter value loaded while rst_n is low, 128 in normal use
   * - analog_only
     - input
     - test mode that keeps the loop in its analog phase
   * - hold
     - input
     - freezes the code at once and stops calibration
   * - code[7:0]
     - output
     - DAC code
   * - frozen
     - output
     - high once calibration has finished

3. Operating conditions
=======================

The corrector is designed for the conditions in the table below. Its figures were run at the corners given after the table, not at every combination of them.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Least
     - Typical
     - Greatest
   * - Supply vdd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Junction temperature
     - −40 °C
     - 27 °C
     - 105 °C
   * - Input frequency
     - 1 GHz
     - 2 GHz
     - 2 GHz
   * - Input duty
     - 35 %
     - 50 %
     - 65 %
   * - Input source, each side
     - \
     - 50 Ω, 50 ps edges (10 to 90 %)
     - \
   * - ibias
     - \
     - 50 µA
     - \
   * - Load on clk_out
     - \
     - 50 fF
     - \

The corners are tt (1.2 V, 27 °C), ss_cold (ss devices, 1.08 V, −40 °C, wcs
resistors and capacitors) and ff_hot (ff devices, 1.32 V, 105 °C, bcs
resistors and capacitors). Benches that are short also run at −40 and 105 °C
at every corner, and the 2 GHz duty row also at ff devices, 1.32 V, −40 °C
with bcs passives (row duty_2g_ff_cold). Each block's shortest bench, and
the model bench's reading of the pump's coarse and fine windows, was run
once at four further crossings of process, supply, temperature and passives
(``doc/crossings.rst``); the whole corrector was not run there.

4. Electrical characteristics
=============================

The figures in the table below were made by the ``.ci/run`` of commit
1279a7e (2026-12-25), unless the row names another run. Each row gives its
source: the loop model, the schematic, or the extracted layout of the duty
amplifier and level converter with the other blocks as schematics. Figures
at "every corner" cover tt, ss_cold and ff_hot, with three mismatch samples
where the row says so. The noise of a clocked circuit is an estimate from
.noise, because ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1
   :widths: 34 14 24 14 14

   * - Parameter
     - Limit
     - Value
     - Source
     - Row
   * - Output duty after 400 cycles, 2 GHz, 35 % input, tt
     - 48 to 52 %
     - 49.74 %
     - extracted
     - correct_typical
   * - Output duty after 400 cycles, 2 GHz, 35 % input, every corner
     - 48 to 52 %
     - 49.47 to 49.78 %
     - extracted
     - correct_corners
   * - Output duty after 400 cycles, 1 GHz, 35 and 65 % input, every corner, 3 mismatch samples
     - 48 to 52 %
     - 48.59 to 50.47 %
     - extracted
     - duty_1g
   * - Output duty after 400 cycles, 2 GHz, 35 and 65 % input, every corner, 3 mismatch samples
     - 48 to 52 %
     - 48.50 to 50.50 %
     - extracted
     - duty_2g
   * - Output duty after 400 cycles, 2 GHz, 35 and 65 % input, ff, 1.32 V, −40 °C, 3 mismatch samples
     - 48 to 52 %
     - 49.45 to 50.80 %
     - extracted
     - duty_2g_ff_cold
   * - Code frozen within 400 cycles, same runs
     - every run
     - 6 of 18 at 1 GHz, 7 of 18 at 2 GHz (unmet)
     - extracted
     - freeze_1g, freeze_2g
   * - Calibration from code 128, ss_cold, 2 GHz, 35 % input
     - frozen; 48 to 52 % after
     - frozen at cycle 1198 (0.60 µs), 49.47 %
     - extracted
     - calibrate_freeze, calibrate_duty
   * - Output duty with the analog loop alone, 2 GHz, 35 % input, after 100 cycles
     - 47 to 53 %
     - 49.07 to 49.29 %
     - extracted
     - analog_loop
   * - Widest duty from a 35 % input, code 255, 1 GHz
     - at least 50 %
     - 56.88 to 62.37 %
     - extracted
     - dac_range_low
   * - Narrowest duty from a 65 % input, code 0, 1 GHz
     - at most 50 %
     - 36.31 to 43.30 %
     - extracted
     - dac_range_high
   * - Largest duty step a code, 50 % input, 1 and 2 GHz
     - at most 0.4 point
     - 0.21 to 0.37 point
     - extracted
     - code_step
   * - Swept codes that stop the clock, 2 GHz
     - none
     - 4 to 12 of 20, all end codes (unmet)
     - extracted
     - code_no_stop
   * - Level converter's own duty shift, code 128
     - ±3 points
     - −0.63 to +0.88 points where the clock runs (unmet at ss_cold, 2 GHz)
     - extracted
     - converter_shift
   * - Additive jitter, 2 GHz, rms (estimate from .noise)
     - at most 0.5 ps
     - 0.174 to 0.223 ps
     - extracted
     - jitter
   * - Supply power, code frozen, 2 GHz, tt
     - at most 5 mW
     - 4.92 mW
     - extracted
     - power
   * - Phase margin of the pump's common-mode loop
     - at least 45°
     - 49.2 to 50.9°
     - schematic
     - cmfb_stability
   * - Analog control offset with ana_sel low
     - ±2 mV
     - −0.12 to −0.00003 mV
     - extracted
     - neutral_offset
   * - Calibration time at 1 GHz from code 128, 35 to 65 % input
     - at most 12 µs
     - 1.50 to 1.82 µs
     - model
     - cal_time
   * - Duty dither of the code in fine tuning, peak to peak
     - at most 0.8 point
     - 0.31 to 0.49 point
     - model
     - dither
   * - Model against transistors, tt, 2 GHz, 40 % input, duty at cycle 400
     - at most 0.5 point
     - 0.40 point
     - model, extracted
     - model_agreement
   * - Output duty 200 cycles after freezing, supply ramped, rst_n released 2 µs after, tt
     - 48 to 52 %
     - 49.54 %
     - extracted
     - supply_ramp_reset
   * - Logic bench failures, 149,502 checks
     - 0
     - 0
     - RTL
     - logic_bench
   * - Outputs unknown after reset, Icarus
     - 0
     - 0
     - RTL
     - logic_reset
   * - Routing violations of the control logic
     - 0
     - 0
     - routed
     - flow_routing
   * - Setup and hold slack, slow corner, 5 % derate
     - at least 0 ns
     - −0.25 ns setup (unmet; cp_en's half-cycle path, −0.20 ns up to its capture), +0.10 ns hold
     - routed
     - flow_slow_*
   * - Setup and hold slack, fast corner, 5 % derate
     - at least 0 ns
     - +0.30 ns setup, +0.07 ns hold
     - routed
     - flow_fast_*
   * - Pump's sense error, one fine window at 2 GHz, 48 % clock
     - ±0.3 point
     - +0.09 to +0.32 point (unmet at ss_cold)
     - schematic
     - pump_sense
   * - Duty at which the pump's coarse and fine windows stand still, less 50 %, 2 GHz
     - ±0.3 point each, ±0.3 between
     - coarse −0.78 to −0.09, fine −0.13 to +0.04 (coarse and difference unmet at ss_cold)
     - schematic
     - sense_coarse, sense_fine, sense_difference
   * - Caps' differential over the last 0.5 ns before the strobe
     - ±0.3 mV
     - −0.0001 to +7.8 mV (unmet at ss_cold)
     - schematic
     - pump_hold
   * - Comparator, strobe to up, 1 mV beyond its offset
     - at most 0.5 ns
     - 0.41 to 1.13 ns (unmet at tt and ss_cold)
     - schematic
     - comparator_resolve
   * - Comparator's kick on the pump's caps, 0.5 ns after the strobe
     - ±1 mV
     - −0.08 to +5.3 mV (unmet at tt and ff_hot)
     - schematic
     - comparator_kick
   * - DAC bias line within 0.1 % after ibias turns on
     - at most 2 µs
     - 1.45 to 1.94 µs
     - schematic
     - bias_settle
   * - DAC's major carry, 127 to 128, against its mean step
     - ±0.5 LSB
     - −0.14 to −0.005 LSB
     - schematic
     - dac_carry_dnl
   * - Input edges lost by the prescaler, 2 GHz, 35 and 65 % input, 10 mismatch samples
     - 0
     - 0 in 60 runs
     - schematic
     - prescaler_edges

The output duty against the input duty after 400 cycles at tt is plotted
below, with the band of 48 to 52 % (``make curves`` on commit 646dc61,
2026-12-23). The ten runs read 49.68 to 50.41 %, and three of them had
frozen their code by cycle 400.

.. image:: transfer_tt.png
   :width: 70 %

The output duty and the code over the typical run (tt, 2 GHz, 35 % input,
the run of the ``.ci/run`` of commit 1279a7e, as ``make demo`` makes it) show the analog phase, coarse and fine tuning and the frozen
code.

.. image:: correct_tt_2g_35.png
   :width: 70 %

The duty against code at 50 % input, corrector in reset, is plotted below
(``make curves``). At 2 GHz the end codes stop the clock.

.. image:: code_tt.png
   :width: 70 %

5. Operation
============

5.1 States
----------

The control logic runs on div_clk, a quarter of the input clock, so one logic
cycle is four input cycles. It passes through the states in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 16 24 14 34

   * - State
     - Analog pair
     - Charge pump
     - Code
     - Leaves when
   * - RESET
     - neutral
     - off, caps at vcm_ref
     - code_init
     - rst_n rises
   * - ANALOG
     - on the caps
     - on, 40 µA
     - held
     - after 8 logic cycles (32 input cycles), unless analog_only is high
   * - COARSE
     - neutral
     - windows of 16 input cycles, 160 µA
     - ±1 a window
     - three successive decisions alternate, four decisions form two equal
       pairs in opposite directions, or three equal decisions push against
       code 0 or 255
   * - FINE
     - neutral
     - windows of 64 input cycles, 40 µA
     - ±1 a window
     - the decision reverses, or three equal decisions push against code 0
       or 255
   * - FROZEN
     - neutral
     - off
     - held
     - rst_n falls

FINE never returns to COARSE. From code_init 128 at 2 GHz the code froze
within 1102 to 1262 input cycles of the release of rst_n at tt, ss_cold and
ff_hot, for 35 and 65 % input (section 7). hold forces FROZEN from any
state. In FROZEN
the prescaler stops, so the logic draws only leakage. The counter saturates
at 0 and 255. A decision up raises the code, and a higher code raises the
output duty.

5.2 Decision window
-------------------

Every window of COARSE and FINE has the same shape, given below in logic
cycles from the rising edge of div_clk that opens it.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Interval
     - COARSE (4 logic cycles)
     - FINE (16 logic cycles)
   * - Dump: pump off, caps at vcm_ref, DAC settling
     - cycle 0
     - cycle 0
   * - Integration: pump on, steered by clk_out
     - cycle 1 and the first half of cycle 2 (6 input cycles)
     - cycles 1 to 13 and the first half of cycle 14 (54 input cycles)
   * - Hold: pump parked, caps held
     - second half of cycle 2, cycle 3
     - second half of cycle 14, cycle 15
   * - Strobe of the comparator
     - falling edge of cycle 3
     - falling edge of cycle 15
   * - Answer taken, next dump under way
     - falling edge of the next window's cycle 0
     - falling edge of the next window's cycle 0
   * - Code and state updated, next integration starts
     - rising edge that ends the next window's cycle 0
     - rising edge that ends the next window's cycle 0

The comparator has a full logic cycle, 2 ns at 2 GHz, from the strobe to
the falling edge that takes its answer in a flip-flop with nothing in front
of it. The decision then has half a logic cycle to reach the code and state
registers, through one multiplexer, and the DAC settles in the first input
cycles of the next integration. The pump's own flip-flops open each side on
a clock edge of clk_out after cp_en rises and close it on one after cp_en
falls, the n side half a period after the p side, so a window holds as many
whole pulses of each side whatever the phase of cp_en against clk_out. The
pump finishes the pulses under way when cp_en falls. In a calibration from
code 128 at ss_cold, 2 GHz, 35 % input the last pulses ended 0.9 ns after
cp_en fell and the caps' difference then held within 0.1 mV to the strobe
(design notes 1.48). The pump_sense bench, whose cp_en falls at another
phase of the clock, reads a drift of 7.8 mV in the last 0.5 ns before the
strobe at ss_cold (row pump_hold, unmet).

6. Power-up and minimum reset time
==================================

Hold rst_n low for at least 2 µs after vdd and ibias are valid. The bias
lines are filtered below 1 MHz, and the slowest settles to 0.1 % in
1.67 µs after ibias turns on (bias_settle bench, tt). Calibration
released earlier freezes a code that corrects the distortion at tail
currents below their final values.

rst_n resets the state register at once and is released through a
two-flop synchronizer, so the state leaves RESET at the third rising edge
of div_clk after rst_n rises. The code has no reset: it loads code_init at
every rising edge of div_clk while the state is RESET. The input clock must
therefore run for at least one logic cycle (four input cycles) after
code_init changes and before rst_n rises.

With vdd and ibias ramped from zero over 1 µs and rst_n released 2 µs after
both are valid, the code froze at cycle 334 and the output duty read
49.54 % (supply_ramp bench, tt, 2 GHz, 35 % input, row supply_ramp_reset,
duty read 200 cycles or more after the code froze).

7. Calibration time
===================

Calibration from the release of rst_n to frozen takes longest at 1 GHz and
at the ends of the input range, because the code must travel furthest there
at 16 input cycles a code. From code 128 the loop model gives 1.68 µs at
tt, 1.50 µs at ss_cold and 1.82 µs at ff_hot (row cal_time, limit 12 µs).
The model's calibration time against input duty at tt is plotted below
(``make model-sweeps`` on the circuits of commit 1279a7e, with the model
bench's parameters at tt).

On transistors, from code_init = 128, coarse tuning walks one code a window
of 16 input cycles to within a code or two of the 50 % code, locks on
alternating or paired decisions, and fine tuning freezes the code on its
first reversal. In the twelve runs of ``make calibrate`` (tt, ss_cold and
ff_hot, 1 and 2 GHz, 35 and 65 % input, no mismatch, circuits of commit
1279a7e, ``doc/calibration.rst``) every run froze: at 2 GHz between cycles
1102 and 1262 (0.55 to 0.63 µs), at 1 GHz between cycles 1549 and 1933
(1.55 to 1.93 µs), with the output duty after the freeze within 49.40 to 50.11 %.
At ss_cold, 2 GHz, 35 % the code froze at cycle 1198 on code 182 with
49.47 % (rows calibrate_freeze and calibrate_duty).

.. image:: cal_time_tt.png
   :width: 70 %

The model follows the control logic window by window. Each window integrates
the output duty error over its pumped cycles, and the comparator decides on
the capacitor difference:

.. code-block:: text

    V_int = (I_cp T_in / C_int) · Σ [1 − 2 (D_n + e_sense) / 100]   over N_int cycles
    up    = V_int + v_n > V_os
    D_n   = D_code(c) + (D_in − 50) + δ_n,   σ(δ_n) = 100 √2 σ_j f_in

I_cp and e_sense are taken for the coarse and the fine window from the pump
at the corner, V_os from the comparator, and D_code(c) from the forward path
at codes around every carry, so that the DAC's steps are measured, not
assumed binary. The comparator noise (0.5 mV rms) and the jitter (0.19 ps
rms, the largest estimate of the jitter bench) are constants. From the
transistors' own preset at tt, 2 GHz and 40 % input, the model's output duty
at cycle 400 lies 0.40 point from that of the whole corrector on transistors
(row model_agreement, at most 0.5 point).

Over 1000 draws of the sense path's mismatch (pump sense error and
comparator offset, with the sigmas of 30 transistor samples at tt on the
pump before the present one), 99.8 % of the draws keep every output duty
at 35 and 65 % input, 1 and 2 GHz, within 48 to 52 % at cycle 400
(``make model-sweeps`` on the circuits of commit 1279a7e,
``doc/model_sweeps.rst``).

8. Layout
=========

The duty amplifier and the level converter, the core of the forward path,
are drawn from the kit's PCells, and every whole-circuit figure of section 4
simulates their extracted capacitance. The other blocks are simulated as
schematics with estimated wire loads. The drawn cells are given in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Cell
     - Size
     - Checks (``signoff run signoff/da.toml``, ``signoff/lc.toml``)
   * - duty_amp
     - 43.8 × 40.0 µm (1757 µm²)
     - DRC clean in the kit's KLayout deck, LVS match, extracted jitter of
       0.127 to 0.160 ps rms at 2 GHz
   * - level_converter
     - 29.6 × 28.35 µm (842.6 µm²)
     - DRC clean in the kit's KLayout deck, LVS match, extracted jitter of
       0.118 to 0.154 ps rms at 2 GHz

The clock pair of the duty amplifier is interdigitated with dummies, its
rppd loads and degeneration resistors are placed side by side, and both
cells sit in a guard ring.

.. image:: duty_amp_layout.png
   :width: 60 %

.. image:: level_converter_layout.png
   :width: 45 %

The control logic goes through the stock OpenROAD flow of the kit
(``benches/flow.py``). The routed block has 425 cells on a die of
about 165 × 165 µm, no routing violation, and hold slack of +0.11 ns at the
slow and +0.07 ns at the fast Liberty corner with a 5 % derate. Setup slack
is +0.48 ns at the fast corner and −0.21 ns at the slow corner, on the path
from up to its capture (section 9). The constraints time div_clk at 2 ns,
give up 2.15 ns after the falling edge at the slow corner and 1.45 ns at the
fast one (the routed strobe plus the comparator's delay at ss_cold and
ff_hot), the other inputs 0.4 ns, and require outputs 0.2 ns before the
next edge that launches them.

9. Unmet figures
================

The figures below miss their limits in the ``.ci/run`` of commit 1279a7e or
in the runs outside CI. Each is listed in ``signoff/pending`` with the
attempts made, and the design notes give the causes.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Figure
     - Limit
     - Best figure
   * - DAC reach at 2 GHz
     - a figure at every corner
     - code 255 (tt at 105 °C, ss_cold) and code 0 (tt, ss_cold) stop the
       clock at 2 GHz; the reach at 1 GHz is met
   * - Swept codes that stop the clock, 2 GHz
     - none
     - 6 at tt, 12 at ss_cold, 4 at ff_hot, all outside the codes the loop
       uses
   * - Level converter's shift, ss_cold, 2 GHz, 35 and 65 %
     - ±3 points
     - the clock stops at code 128 in reset
   * - Code frozen within 400 cycles, every corner with mismatch
     - every run
     - 6 of 18 at 1 GHz, 7 of 18 at 2 GHz; every duty within its limits
   * - Setup slack of the control logic, slow corner
     - at least 0 ns
     - −0.25 ns on cp_en's half-cycle path from the falling edge that ends
       integration; −0.20 ns from up to its capture with the StrongARM's
       1.13 ns at ss_cold
   * - Comparator, strobe to up, 1 mV beyond its offset
     - at most 0.5 ns
     - 0.57 ns tt, 1.13 ns ss_cold (0.87 ns with a double-tail latch in
       CI; 0.42 ns in ``signoff sim`` with a preamplifier before a
       double-tail latch, which lags in the loop)
   * - Comparator's kick on the pump's caps
     - ±1 mV
     - +3.1 mV tt, +5.3 mV ff_hot
   * - Pump's sense error, one fine window, 2 GHz
     - ±0.3 point
     - +0.32 point at ss_cold, where the n side's flip-flop misses the p
       side's choice and runs one pulse more
   * - Pump's coarse window, and coarse less fine, 2 GHz
     - ±0.3 point
     - −0.78 and −0.82 point at ss_cold; met at tt and ff_hot
   * - Caps' differential before the strobe
     - ±0.3 mV
     - +7.8 mV at ss_cold, the n side's late hold edge
   * - Reach at 1 GHz with 3-sigma mismatch
     - 50 % reached
     - short at tt (widening end) and ff_hot, with the sigma of 3 schematic
       samples
   * - Sense path at 3 sigma (30 samples, tt, the pump before the present
       one)
     - within the 2-point tolerance with the code step
     - 1.6 points from the pump and comparator alone; 99.8 % model yield
   * - Crossed corners
     - every block working
     - the pump's common-mode loop has no phase margin at ff, 1.08 V,
       105 °C; the pump reads 0.41 point high at ff, 1.32 V, 105 °C with wcs
       passives; the coarse window stands 0.97 point low at ss, 1.08 V,
       −40 °C with bcs passives; the clock stops there at 2 GHz, 35 % in
       reset (``doc/crossings.rst``)
