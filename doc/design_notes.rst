..
   ------------------------------------------------------------------------------
   design_notes.rst   design failures met and their fixes
   ------------------------------------------------------------------------------

============
Design notes
============

1. Failures and fixes
=====================

Each failure met while building is kept here with its cause and fix. Runs
named ``signoff sim ... BENCH`` were made on the schematic with
``--samples 0``; a scratch deck is one that was not committed.

1.1 Device libraries missing under libngspice
---------------------------------------------

The correct bench failed with ``Unknown model type psp103va``. The shared
library reads no ``.spiceinit``, so the OSDI device libraries were never
loaded. The session now applies the ``.spiceinit`` in ``SPICE_USERINIT_DIR``
line by line before the deck is sourced.

1.2 Comparator repeated its last decision
-----------------------------------------

The first StrongARM drove the set-reset latch straight from its regenerative
nodes. The latch's state changed the load on those nodes, and the comparator
then repeated its last decision for inputs of ±2 mV (tt, a scratch deck outside
the project, not committed). Inverters
now stand between the regenerative nodes and a NOR latch, and the comparator
resolves ±2 mV with the right sign.

1.3 Probe read a stopped clock as the duty before it stopped
------------------------------------------------------------

The first whole-circuit run (correct bench, tt, 2 GHz, 35 % input) ended at
88.2 % without freezing. Its second probe, at code 255, read 41.8 %, but the
clock had stopped at that code: the duty was taken from the last 16 whole
cycles of the whole record, which lay before the code changed. The preset was
therefore 252 where the 50 % code is near 144. Every duty figure is now read
only from whole cycles that start after a given time, and fewer whole cycles
there than asked is an error (``mundcc/duty.py``, known-answer test in
``tests/test_duty.py``). The earlier figure "41.7 % at code 255" is withdrawn.

1.4 Straight line through two probes missed the 50 % code
---------------------------------------------------------

The duty is far from linear in code, so a preset interpolated from two probes
was wrong by tens of codes even when both probes were right (ss_cold, 1 GHz,
65 %: preset 70, final code 48, not frozen). The correct bench now bisects in
reset, each probe read as in 1.3, down to a bracket of 2 codes, and prints the
bracket. A probe on a stopped clock counts as 0 or 100 % by the level where
the clock rests, so the search still knows its side.

1.5 Logic never left reset in a deck that held rst_n low from the start
------------------------------------------------------------------------

d_cosim evaluates the compiled logic only on an input event, so with rst_n
low from time zero its outputs stayed undefined, and the counter never loaded
code_init. Every bench now asserts reset by a falling edge of rst_n at 20 to
60 ps, which sets every flip-flop of the logic before the first clock edge.

1.6 Pump caps floated far above the common mode
-----------------------------------------------

In reset and during every dump both caps floated to 1.17 V while vcm_ref is
0.72 V. When the analog phase began the PMOS loads sat in triode and the
difference barely moved (duty from 40.3 % to 39.8 % in 100 cycles at
code 128); in coarse windows far from 50 % the caps railed. The pump now
returns both caps to vcm_ref whenever it is idle (idle = nand(cp_en, dump_b)),
through transmission gates, so every window and the analog phase start at the
common mode. ``benches/pump_sense.sp`` starts from that state with no initial
condition: ``signoff sim signoff/mundcc.toml pump_sense --corner tt`` starts
at 0.714 V on both caps and reads a 48.9 % clock as 48.5 %.

1.7 One shared pump tail offset the sensed duty by several points
-----------------------------------------------------------------

The first pump steered one shared tail with clk_out and an inverted copy. The
tail node dipped at one edge and was lifted at the other, and the pair sizes
that cancelled the two charges at tt left several points of sensed offset at
the other corners. Each cap now has its own switched sink, so no charge passes
between the sides when the steering inputs overlap or leave a gap. A shared
foot under the two sinks read as 0.6 point with the boost, so each side has
its own foot too.

1.8 The sampling inverter's ratio sets the sensed offset
--------------------------------------------------------

One inverter samples clk_out for both sides of the pump, so both see the same
threshold on the slow edges of clk_out. Its PMOS width moves the sensed duty
by about 4 points per micrometre (tt, scratch sweeps of the pump_sense deck).
2.1 µm centred it at tt with the first level converter. With the latched
converter (1.17), the pump holding for the comparator (1.19) and the stronger
analog pair (1.21), the typical run (correct bench, tt, 2 GHz, 35 %, scratch
copies) gave the following.

=========  ============  ============  ============
Width      Final code    Duty          Frozen at
=========  ============  ============  ============
1.85 µm    193           49.91 %       cycle 305
1.9 µm     194           50.23 %       cycle 321
1.95 µm    195           50.53 %       not frozen
2.0 µm     195           50.51 %       cycle 337
=========  ============  ============  ============

At 1.95 µm one fine decision went against the sign of a 1.6 mV cap
difference, and the fourth fine window came after cycle 400. 1.9 µm is kept,
where the final code is the middle of the bisection's bracket (193 to 195).
The threshold moves with corner, so this is a risk for the corner rows.

1.9 Boost current starved by its cascode
----------------------------------------

With 4 µm cascodes the boost sinks (120 µA) left too little drop for the
switch and source, and the boost current fell well short of three times the
base. The cascodes are now 16 µm and vcas sits at 0.9 vdd, which keeps the
boost sources in saturation at ss_cold.

1.10 Common-mode feedback too weak with a resistor tail
-------------------------------------------------------

The first CMFB pair had a resistor tail, which starved at ss_cold and let the
common mode of the caps run to a rail in coarse windows. The tail is now an
NMOS mirror of the pump bias, and replica sinks of the mean cap current (one
for the base, one switched with the boost) feed the load gate, so the
feedback trims only the difference. ``signoff sim signoff/mundcc.toml cmfb``
gives a phase margin of 57.3° at tt, 57.1° at ss_cold and 57.7° at ff_hot
(without boost; 67.7° to 70.5° with it).

1.11 Clock feedthrough moved the DAC and analog pair gates
----------------------------------------------------------

The gate-source capacitance of the DAC pair coupled the clock into vdac_p and
vdac_n, which the 1.9 kΩ loads alone left moving by about ±40 mV, and the
rectified ripple shifted the duty. With the analog control at neutral, the
2 µm NMOS ties also left vctrl_p and vctrl_n 45 mV apart. Together these put
the whole corrector 6 points from a forward deck with ideal controls. 0.2 pF
now holds each DAC output (15 mV peak to peak remains), and the neutral is
made of transmission gates to vcm_ref with a short between vctrl_p and
vctrl_n. ``signoff sim signoff/mundcc.toml forward`` (corrector in reset at
code 128) reads a neutral within 0.21 mV at every corner, 1 and 2 GHz,
35 and 65 % input. At tt, 2 GHz, 35 % it gives 45.84 %; a scratch copy of the
old forward deck with ideal sources at the same DAC difference (1.72 mV) gives
46.82 %. The remaining point is the load of the pump's sampling inverter on
clk_out and the 36 mV of feedthrough ripple on the neutral, both real in the
corrector, so the forward bench now drives its controls through the real DAC
and neutral.

1.12 analog_loop bench loaded code 1, which stops the clock
-----------------------------------------------------------

The bench tied code_init0 high where code_init7 was meant, so it loaded
code 1 instead of 128, and 5 of 6 runs saw a clk_out that never toggled. The
tie is now code_init7 = vdd and the others vss.

1.13 Two correctors in one deck crashed ngspice
-----------------------------------------------

The first range deck held one corrector at each end code, so two d_cosim
instances of the control library. Neither operating point converged and
ngspice ended with a segmentation fault in every run. ``benches/range.py``
now runs one corrector a process, the end code taken from its table.

1.14 Operating point of the whole corrector
-------------------------------------------

15 of 40 correct runs reported that gmin and source stepping failed and fell
back to a transient operating point. With the caps tied to vcm_ref whenever
the pump is idle and reset asserted by an edge (1.5, 1.6), each of the 27
bench logs checked here shows ``Dynamic gmin stepping completed`` and none a
fallback to a transient operating point; the logic is defined from 60 ps.

1.15 Correct run too slow at reltol = 1e-4
------------------------------------------

A correct run cost 539 CPU-s at tt, 2 GHz with reltol = 1e-4, and 315 CPU-s
at ss_cold, 1 GHz, above the budget of 3 CPU-minutes a run. The bench now
runs with reltol = 1e-3, abstol = 1e-10, vntol = 1e-5, the KLU solver, probes
of 4 whole cycles, and ``set xtrtol=2``. The last sets the step-control
tolerance trtol to 2 where ngspice would cut it from 7 to 1 for a circuit
with XSPICE devices. Copies of the bench, run side by side on this machine's
8 cores (tt, 2 GHz, 35 %; ss_cold, 1 GHz, 65 %), gave:

==========================================  ==========  =======  ============
Settings                                    tt duty     tt CPU   ss_cold CPU
==========================================  ==========  =======  ============
reltol 1e-4, trtol 1                        49.99 %     539 s    315 s
reltol 1e-3, KLU, trtol 1, 8-cycle probes   50.07 %     156 s    201 s
as above, abstol and vntol, 4-cycle probes  50.07 %     144 s    187 s
as above, xtrtol = 2 (adopted)              50.13 %     118 s    141 s
as above, xtrtol = 3                        50.17 %     100 s    124 s
as above, xtrtol = 7                        50.21 %     71 s     100 s
==========================================  ==========  =======  ============

Every tt run froze at cycle 337 with code 144, except xtrtol = 7, which did
not freeze by cycle 400; so 7 was dropped and 2 kept, with its 0.13 point
against the reltol 1e-4 run written down here. A larger print step changed
nothing, because ngspice's own step control sets the step. KLU is set in the
correct and range benches alone, because under KLU the jitter bench's
``.noise`` did not run. In the first row, 539 s comes from a run with the
present search and 315 s from the review's run with the earlier two-probe
search.

1.16 Open at the corners and with mismatch
------------------------------------------

The first ``.ci/run`` with the corrector correcting at tt (2026-12-22) shows
what the corner work must mend; causes are not traced yet, and each row is
listed in ``signoff/pending`` with its figures.

- At ss_cold, 2 GHz, 35 % the loop walks 10 codes down from the bisection's
  preset and ends at 47.57 %: the pump and comparator read a different 50 %
  from the one that clk_out shows there (the sampling inverter's threshold of
  1.8 is a suspect).
- At ff_hot, 1 and 2 GHz, 65 % the DAC does not reach 50 % (60 to 63 %), and
  at 2 GHz the end codes stop the clock at every corner; both go with the
  repair of the code-to-duty transfer and the converter's shift.
- With mismatch, most 35 % runs and most 2 GHz runs do not freeze within
  400 cycles. The sequence allows at least 272 cycles (8 logic cycles of
  analog phase, then three windows of 16 and three of 64 input cycles); the
  typical run, from a preset 3 codes off, froze at cycle 337, so one extra
  fine window of 64 cycles misses the row.
- The analog loop alone reaches only 41.33 % at ss_cold, −40 °C.
- The inner nets of one typical run (a scratch copy of the correct bench that
  saved the caps, vctrl, vdac, vcm_ref and the logic outputs; tt, 2 GHz,
  35 %) sit where the design puts them in reset and after freezing: both caps
  and the control at vcm_ref within 1 mV, and the DAC difference stepping by
  about 3.1 mV a code. Two places do not. In the analog phase the caps' common
  mode runs 0.15 to 0.19 V above vcm_ref (0.91 V at 10 cycles after release,
  0.87 V at 30), so the common-mode loop does not hold it through the start
  of the analog phase. In the first coarse windows the dumps of low caps pull
  vcm_ref itself from 0.718 to 0.596 V, and it takes about 250 cycles to come
  back (14 kΩ and 1 pF). Both are leads for the analog loop's miss at
  ss_cold, −40 °C.
- The same run's probes read 0.19 to 0.21 point above the forward bench at
  the same codes (143 and 145). The correct bench's looser tolerances account
  for 0.13 point (1.15). The rest may be a DAC output still settling six
  cycles after a code change at 2 GHz, since each of these probes followed a
  higher code.


After the forward-path work of 1.17 to 1.22, the ``.ci/run`` of 2026-12-22 on
commit 3663044 met the duty rows at every corner with mismatch (49.24 to
51.82 % at 1 GHz, 48.53 to 51.70 % at 2 GHz), the analog loop at every corner
(48.52 to 49.59 %) and the jitter estimate at every corner. Freezing
within 400 cycles with mismatch is still open (1 of 18 runs froze at 1 GHz
and 5 of 18 at 2 GHz), and so is the reach budget with mismatch (README).

1.17 Level converter added 12 points of duty
--------------------------------------------

The first converter was a five-transistor amplifier with a PMOS mirror at
200 µA, an inverter and the driver. Its output slewed over 200 to 250 ps and
crossed the inverter's threshold near the bottom of its swing, and its mirror
edge was the slower one. clk_out followed the amplifier by 175 ps on one edge
and 235 ps on the other, so the converter added 11.6 points at tt, 2 GHz,
35 % and 21.6 points at ff_hot (forward bench, code 128). The shift took DAC
range from one side only and moved with corner and frequency.

The converter now has two mirror-loaded amplifiers with swapped inputs, each
at 400 µA. Every clock edge is then one direct edge of one amplifier and one
mirror edge of the other. Two latched inverter pairs hold both sides to one
crossing before the driver, which takes one side, with a dummy on the other.
Three attempts were recorded, each on the forward bench at code 128 in scratch
copies, the last as committed.

=====  ===================================================  ==================================================
Try    Converter                                            Shift, points
=====  ===================================================  ==================================================
1      two amplifiers at 200 µA, one latched pair at a      −3.0 at tt, 2 GHz, 35 %; −5.5 at ff_hot, 2 GHz,
       third of the inverter strength, driver from one      50 %
       rail
2      latch at full strength, then at half strength with   full strength: within ±1.5 at 50 % but the clock
       400 µA amplifiers                                    stopped at ss_cold, 2 GHz, 35 and 65 %; half
                                                            strength: −3.1 at ss_cold, 2 GHz, 35 %, and the
                                                            clock stopped at 65 %
3      a second latched pair before the driver (kept)       tt and ff_hot: 0.06 to 1.17 over 1 and 2 GHz,
                                                            35, 50 and 65 %, −40 and 105 °C; ss_cold: within
                                                            ±0.8 at 1 GHz and at 2 GHz, 50 %; −13.4 and +7.0
                                                            at 2 GHz, 35 and 65 %, −40 °C; −15.4 and +8.6 at
                                                            105 °C
=====  ===================================================  ==================================================

The third try's figures are those of the ``.ci/run`` of 2026-12-22 on commit
3663044, with the 300 µA analog pair of 1.21; before that change the ss_cold
figures at −40 °C were −6.8 and +5.3 points. Between the first latched
pair and the driver, a single rail lost 47 ps of a 175 ps pulse at ss_cold,
because each rail alone crosses its threshold late on its slow side; the
second pair keeps the crossing differential up to the driver. What remains at
ss_cold is pulse shrinking: its CMOS stages have edges of about 100 ps, and
the 175 ps pulse of a 35 or 65 % input at 2 GHz loses some width in each. At
50 % the shift is 0.71 and 0.62 points, and the loop brings the converter's
input near 50 % once it has corrected, so the corrected duty does not carry
the miss. It still costs DAC reach at ss_cold, 2 GHz. Row converter_shift is
listed with these figures. Fewer CMOS stages between the latches and clk_out,
or a current-mode driver stage, would be the next attempt.

1.18 DAC reach at 1 GHz against the step at 2 GHz
-------------------------------------------------

A DC offset at the duty amplifier moves each edge by a nearly fixed time, so
the reach in points doubles from 1 to 2 GHz. With the latched converter and
the first DAC loads (1.9 kΩ), the forward bench at 50 % input gave 32.4 to
67.6 % over the codes at tt, 1 GHz, and 12.2 % at code 16 with a stopped
clock at codes 0 and 255 at 2 GHz (scratch copies). The step at 2 GHz was
0.20 to 0.34 point a code between codes 48 and 208 and 0.93 between codes 16
and 32. The loads were raised to 2.0 kΩ (7.9 µm), 8 % more reach, for margin
at 1 GHz. A rise of 15 % was tried and left at ss_cold, 2 GHz, a step of
0.42 point a code between codes 160 and 192.

The 1 GHz range needs 15 points (150 ps of pulse width) for a 35 or 65 %
input, plus the converter's shift, mismatch and margin, so about 20 points or
200 ps. At 2 GHz the same 200 ps is 40 points, and a 50 % input at an end code
leaves a pulse of about 50 ps, which the converter does not pass. One 8-bit
transfer with a fixed edge shift cannot give both, so row code_no_stop is
listed at 2 GHz. The end codes are harmless to the loop: a stopped clock
rests low at the narrowing end and high at the widening end, so the sensed
error still points back into the range. A design that meets the row needs a
range chosen from the input period, for example a range bit set by a
switched-capacitor frequency detector clocked by the input that halves the
DAC's full scale above 1.4 GHz, or a duty amplifier whose edge ramp follows
the period. Either is an architecture change for review.

The three recorded attempts at the 2 GHz end codes are listed below, each
with 50 % input for the sweep and the range bench's own inputs for the range.

=====  ==========================================  ==========================================
Try    Forward path                                At 2 GHz
=====  ==========================================  ==========================================
1      first converter, 1.9 kΩ DAC loads           clock stopped at code 255 at every corner
                                                   (range bench, first CI of 2026-12-22)
2      latched converter, 2.2 kΩ loads (+15 %)     swept codes 0 to 16 and 240 to 255 stopped
                                                   at tt, 0 to 48 and 208 to 255 at ss_cold
                                                   (forward bench, scratch copies)
3      latched converter, 2.0 kΩ loads, 300 µA     4 of 20 swept codes stopped at tt, 9 at
       analog pair (kept)                          ss_cold, 2 at ff_hot; the range bench has
                                                   no figure at ss_cold (``.ci/run`` of
                                                   2026-12-22, commit 3663044)
=====  ==========================================  ==========================================

1.19 Comparator read the pump while it integrated
-------------------------------------------------

With the latched converter the typical run (tt, 2 GHz, 35 %) stopped
freezing: the coarse decisions disagreed with the cap difference at the
strobe, and the code swung two codes either way without ever alternating. Two
causes were found in a scratch copy of the correct bench that saved the caps,
vcm_ref, strobe and code.

- The pump integrated through the strobe. The cap difference carries a
  clock-rate ripple of I·T/2C, 80 mV peak to peak with the boost at 2 GHz,
  against about 20 mV a point of duty error at the end of a coarse window.
  The ripple's phase at the strobe follows the forward path's delay, which
  the new converter moved by half a period.
- The boost replica fed 44 µA against a mean sink of about 80 µA a side, so
  the caps' common mode fell by 0.2 V in each coarse window and the dumps
  dragged vcm_ref from 0.735 to 0.43 V, where the comparator no longer
  resolved.

cp_en is now low in the last phase of every window, and the dump switches
follow dump alone, so the pump holds its caps while the comparator reads them
(the integration is one logic cycle shorter). The boost replica is 12 µm
(46 µA). The same run then froze at cycle 369 at 50.97 %, with every decision
agreeing with the sign of the cap difference (2.1 µm sampling inverter, 1.8).

1.20 Jitter estimate of the latched converter
---------------------------------------------

The converter's latches are bistable, so the converter has no static
crossing bias, and the jitter bench's search for one failed. The bench now
biases the converter where its two amplifiers balance, takes the noise there
at their outputs and refers it to the converter's input. The latches and the
driver are left out of the estimate. The tt figure is 0.161 ps rms
(``signoff sim signoff/mundcc.toml jitter --corner tt --samples 0``), against
0.325 ps for the first converter with its whole chain.

1.21 Analog loop lost its reach with the converter's shift
----------------------------------------------------------

The first converter's 12 points had done most of the analog loop's work at
tt, 2 GHz, 35 %. Without them the loop alone ended at 42.4 %: a 300-cycle
scratch copy of the analog_loop deck showed the analog pair fully steered
(200 mV on vctrl) at cycle 40 and the duty flat at 42.4 % from there. The
pair's tail went from 120 to 300 µA at the same 20 µm, so the pair steers at
15 µA/µm within the swing of the caps. Widening the pair to 40 µm as well met
the row but added enough drain load on da that the clock stopped at ss_cold,
2 GHz, 35 % in reset. With the 300 µA tail the analog_loop deck gives 49.28
and 49.20 % at tt, 49.86 and 49.42 % at ss_cold and 48.89 and 48.63 % at
ff_hot (−40 and 105 °C, ``signoff sim signoff/mundcc.toml analog_loop
--corner C --samples 0``).

1.22 Operating point lost at ss_cold, −40 °C
--------------------------------------------

With the sampling inverter at 1.9 µm, every forward and analog_loop deck at
ss_cold, −40 °C failed its operating point in a full signoff run made in a
scratch copy: dynamic and true gmin stepping, source stepping and the
transient operating point all failed, with NaN on every node. The same deck
converged with 1.95 µm, with ``gmin=1e-11``, with ``rshunt=1e9`` or with
``noopiter`` (scratch copies), so the plain Newton start was landing where a
device model returns NaN rather than on a circuit fault. ``noopiter`` was
added to the project's simulator options, so the operating point of every
deck starts with gmin stepping. With it the 16 forward points and the
analog_loop deck at ss_cold converge (49.59 and 49.15 %), and the tt runs of
correct, power, cmfb, jitter, reset_start, bias_settle, pump_sense and
code_sweep give the same figures as before.


1.23 Drawn core against its schematic
-------------------------------------

The duty amplifier (43.8 × 40.0 µm, 1757 µm²) is drawn in three rows: the
tails, with the two DAC tails in ABBA order between dummies; the pairs, with
the clock pair on one 20-finger diffusion whose two devices share one
centre, the DAC pair in ABBA order on three diffusions and the analog pair in
ABBA order; and the two rppd loads side by side above the clock pair. The
level converter (29.6 × 28.35 µm, 843 µm²) is drawn as two mirror-image
amplifiers with their input pairs and mirror loads in ABBA order, the two
latched pairs between them and the driver at one end. The pictures are
``doc/duty_amp_layout.png`` and ``doc/level_converter_layout.png``
(``make pictures``).

The extracted duty amplifier carries 162.6 fF of wiring, of which 32.0 fF
on da_p and 31.4 fF on da_n, ten times the estimate of 3 fF that the top
cell had. The converter adds 82.7 fF, its mirror-image nets within 0.06 fF
of each other. At code 128, tt, 2 GHz and 35 % input the forward bench reads
33.50 % at clk_out with the extracted core against 34.68 % with the
schematic, and the converter's own shift stays within 0.3 point (−0.11
against +0.29). The duty at da itself falls from 34.38 to 33.61 %, so most
of the change is the amplifier's, with ten times the load on its outputs.
The loop takes it up with the DAC, five codes lower in the typical run
(1.24).

The jitter rows of the two drawn blocks are judged with the bias and the DAC
as fixtures from their schematics, because they are not part of either
block. The duty amplifier alone gives 0.144, 0.126 and 0.153 ps and the
level converter alone 0.123, 0.118 and 0.154 ps at tt, ss_cold and ff_hot
(``signoff run signoff/da.toml`` and ``signoff/lc.toml`` in scratch copies).

1.24 Coarse and fine tuning disagreed by several codes
------------------------------------------------------

With mismatch, most correct runs at 1 GHz did not freeze within 400 cycles
(1 of 18 in the ``.ci/run`` of 2026-12-22). A scratch copy of the correct
bench that logged each code change (ss_cold, 1 GHz, 35 %, preset 211, the
bisection's bracket 213 to 215) showed the coarse search reversing at codes
219 to 221 and the fine search then walking down one code every 64 cycles,
still at 217 at cycle 400. The coarse windows integrate for 8 input cycles
and the fine windows for 56, so a fixed charge error of each window, such as
one from the enable and dump edges, moves the coarse 50 % point seven times
further. The source of that error was not traced. The three attempts are
given below (extracted core).

=====  ==================================================  ==================================================
Try    Change                                              Result
=====  ==================================================  ==================================================
1      fine tuning ends on its first reversal, 16-cycle    ss_cold, 1 GHz, 35 %: 0 of 3 mismatch samples
       coarse windows with the boost (kept)                frozen at cycle 400 (scratch copy); tt, 2 GHz,
                                                           35 %: frozen at cycle 337, 50.33 %
2      as 1, and no boost in coarse tuning                 ss_cold, 1 GHz, 35 %: coarse reversed at 220 to
                                                           221, fine still walking at 219 at cycle 400,
                                                           51.03 % (scratch copy)
3      32-cycle coarse windows with the boost, every       ss_cold, 1 GHz, 35 %: frozen at cycle 388,
       state ends on the first reversal of its own         50.03 % (scratch copy). In the ``.ci/run`` of
       decisions                                           commit a6bbfa3, 6 of 18 runs froze at 1 GHz and
                                                           11 of 18 at 2 GHz, but the typical run did not:
                                                           its coarse search reversed one code above the
                                                           preset and the fine search walked four codes up
=====  ==================================================  ==================================================

The third try froze more corner runs but moved the coarse 50 % point the
other way at tt, 2 GHz, so the fixed error of a coarse window is not of one
sign. It cost the typical run its freeze, a row that was met, and it was not
kept. The first is kept: the control bench freezes at cycle 244 from three
codes off and at cycle 292 at either end stop (``make pytest``). What
remains is to trace and remove the fixed charge error of the pump's windows.

1.25 Supply ramp and the minimum reset time
-------------------------------------------

The supply-ramp bench ramps vdd and ibias from zero over 1 µs, holds rst_n
low for 2 µs more and reads the duty 200 cycles or more after the code has
frozen. A running input clock through the whole 3 µs would cost about 40
CPU-minutes, so the clock starts 81 input cycles before release, in time for
the bisection that sets the preset. At tt, 2 GHz, 35 % the code froze at
cycle 420 and the duty read 50.40 % (scratch copy, extracted core, the
logic of 1.24 try 1), in 772 CPU-seconds. Most of that went on the 20 ps
time step of the idle 2.9 µs before the clock starts, so the ramp's largest
step is 200 ps. The same run then froze at cycle 419 at 50.40 % in 451
CPU-seconds. Its bisection read 0.45 point more than the correct
bench's at the same codes (51.06 against 50.61 % at code 191), which is not
traced.

1.26 Block benches at the crossed corners
-----------------------------------------

``make crossings`` runs each block's shortest bench once at ss, ff against
supply and temperature, and with the passives against the transistors; the
table is ``doc/crossings.rst``. Five runs fail there, in four cases, and
are listed.

- At ff, 1.08 V, 105 °C the cmfb bench finds the pump's PMOS load in triode
  with the boost (its drain-source voltage 0.362 V against a vdsat of
  0.385 V), so it gives no
  phase margin.
- At ff and 1.32 V the pump reads its input 0.60 point high at −40 °C and
  0.79 point at 105 °C with wcs passives.
- At ss_cold, 2 GHz, 35 % the clock stops at code 128 in reset on the
  extracted core, as in row converter_shift, and the same holds with bcs
  passives (``make crossings`` of 2026-12-23 on commit 646dc61).

On the schematic the forward bench's operating point failed at ss, −40 °C
with bcs passives. With the extracted core it converges with the same
options. The dac_step bench had never run under signoff: its settling
measure on the side the step does not cross found nothing, and it is now
allowed to.

1.27 Sense path mismatch
------------------------

``make mismatch`` runs the pump-sense and comparator benches over 30
mismatch samples at tt (``doc/sense_mismatch.rst``). The pump reads the duty
of its input 0.15 point high on average, with a sigma of 0.51 point (−0.57 to
+1.48). The comparator's offset has a sigma of 7.3 mV, 0.16 point of duty
in the pump's window at 2 GHz. The input pair's comment had claimed about
2 mV, which holds for the pair alone and leaves out the regenerative pair
and the precharge devices. One sample of the pump-sense bench first failed
its own sign check because the mismatch of its clock driver had brought the
input to 49.8 %. The check now applies only where the input lies a point or
more below 50 %.

1.28 A stopped clock gave the analog loop no figure
---------------------------------------------------

With the pump's steering swapped (the planted fault) the analog loop pushes
the duty away from 50 % until clk_out stops, and the bench's duty reading
failed for want of whole cycles. signoff takes a run with no figure as a
crash, which catches no fault. The bench now reads a clock with too few whole
cycles in its window as its share of time high, which is 0 % for this fault
at tt and fails the row.

1.29 Icarus rejected the state assignment of the lock
-----------------------------------------------------

Icarus 13 stops on an enum register assigned from a conditional of two enum
values ("This assignment requires an explicit cast"), so the reset test did
not build. The assignment is now an if and else on the state, which every
tool reads alike. The logic bench gives the same 138,498 checks with no
failure before and after the change (``benches/logic.py`` in scratch copies).

1.30 The comparator's answer misses setup at the slow corner
------------------------------------------------------------

The stock flow routes the control logic with no violation, and the fast
corner and both hold checks pass, but at the slow Liberty corner (1.08 V,
125 °C, 5 % derate) the paths from up to the code and state registers miss
setup by about 0.31 ns. up is given 1.2 ns after the rising edge of div_clk,
0.2 ns after the strobe, and synthesis puts six to seven gates between it
and the flip-flops. Three attempts were made (``benches/flow.py`` in scratch
copies):

=====  ==================================================  ==================
Try    Change                                              Slow setup slack
=====  ==================================================  ==================
1      logic as designed; a tighter ABC delay target and   −0.31 ns
       the flow's own timing repair gained nothing
2      next value of every register formed from the        −0.35 ns
       registers for either answer, up selecting between
       the two at the flip-flops
3      as 2, with keep on both next values                 −0.31 ns
=====  ==================================================  ==================

The logic as committed, with the if and else of 1.29 in place of the
conditional, synthesises differently and gives −0.40 ns (``.ci/run`` of
commit 646dc61, 398 cells). Synthesis folded up back into the next-state
logic each time. The routed
strobe also leaves the logic 0.82 ns after the falling edge at the slow
corner, so the half-cycle loop of strobe, comparator and decision does not
fit at 2 GHz there even with no gates after up. The fix is to register up
in a bare flip-flop and act on it a logic cycle later with a longer dump,
which moves the windows of the analog loop and needs the corner runs again.
It is not done, and the row is listed with its best figure. The logic itself
was not changed by tries 2 and 3.

1.31 The pump's windows read the duty differently
-------------------------------------------------

The model bench measures the pump in the windows as the logic runs them:
the source is off in the dump and in the window's last logic cycle, so it
integrates for 8 input cycles in a coarse window and 56 in a fine one, not
the 10 and 58 of the plan. Read at 48 and 52 % inputs at 2 GHz, the caps
move as if driven by far less than the nominal current, and the duty at
which they stand still differs between the two windows (``signoff sim
signoff/mundcc.toml model --corner C --samples 0`` in a scratch copy):

=========  ===================  ===================  ====================  ====================
Corner     Coarse current       Fine current         Coarse sense error    Fine sense error
=========  ===================  ===================  ====================  ====================
tt         52.4 µA (160 µA)     34.9 µA (40 µA)      −0.12 point           −0.22 point
ss_cold    32.8 µA              22.3 µA              +0.79 point           −1.55 points
ff_hot     42.2 µA              26.3 µA              −1.02 points          −0.05 point
=========  ===================  ===================  ====================  ====================

The common mode of the caps jumps by 0.1 to 0.2 V when the dump releases
them, which takes most of the boost's gain in the short coarse window. The
2.3 points between the two windows at ss_cold put the coarse 50 % point
several codes from the fine one, the cause that design notes 1.24 had left
untraced, and the fine search then walks those codes at 64 cycles a code.
The model carries both errors, and its agreement with the transistors at
tt, 2 GHz, 40 % is 0.36 point (scratch copy). Mending the pump's start of
integration is left open with the freeze rows.

1.32 CI took 111 minutes
------------------------

The ``.ci/run`` of commit 646dc61 took 110.8 minutes on 8 cores, against
about 47 minutes for the whole corrector's configuration alone in the run of
commit a6bbfa3. The same correct run (tt, 2 GHz, 35 %) cost 464
CPU-seconds in it and 246 CPU-seconds in a scratch copy the day before, so
most of the rise is the machine's speed a core. The three planted faults of
the configuration took 15 minutes after the rows, and the new model,
agreement and flow benches run beside the correct runs. Nothing was cut,
and the time is listed.

1.33 Decision timing of the logic
---------------------------------

The comparator's answer is now taken in a bare flip-flop a full logic cycle
after the strobe, and the counter acts on it at the end of the next window's
dump. Only the state register is reset, through a two-flop synchronizer, and
the other registers load their reset values, code_init included, at every
edge while the state is RESET. Three window shapes were run in the correct
bench at 2 GHz, 35 % input (schematic, no mismatch):

=====  ===============================================  ==========  ==========  ==========
Try    Window (integrated input cycles, coarse / fine)  tt          ss_cold     ff_hot
=====  ===============================================  ==========  ==========  ==========
1      plan of revision 2: from the end of the dump to   not run     47.9 %      not run
       the falling edge in the second-last logic                    (missed)
       cycle, strobe at the next rising edge (6 / 54)
2      from the falling edge in the second logic cycle   50.30 %,    49.06 %     52.37 %
       to the falling edge in the second-last, so the    unfrozen               (missed)
       code settles half a logic cycle (4 / 52)          (missed)
3      from the rising edge that ends the dump to the    50.306 %,   49.388 %,   50.415 %,
       rising edge that opens the last logic cycle,      frozen at   unfrozen    frozen at
       strobe at the falling edge half a logic cycle     349                     289
       later, up taken at the falling edge in the next
       dump (8 / 56, kept)
=====  ===============================================  ==========  ==========  ==========

The shorter windows weigh the pump's fixed charge at the start and end of
integration more. In try 2 the coarse search locked at 191 and 192 at tt
and the fine search walked on to 189 without a reversal by cycle 400; the
model bench read the coarse window's sense error as −0.81 point against
+0.07 for the fine one, and −0.12 against −0.22 with the windows of try 3.
Try 3 keeps the analog windows of the logic before (the same integration,
hold and strobe edges) and gives the comparator the full logic cycle from
the strobe to the capture that the plan asks for. Both ends of integration
are rising edges, so its length is whole input cycles whatever the duty of
div_clk (the plan's mixed edges gave 5.91 cycles at tt). The cost is that
the decision has only the half logic cycle from the falling edge to the end
of the dump, and that the code moves as integration starts (1.35). The plan's
6 and 54 cycles wait for the pump whose fixed charge is the same on both
sides (section 4 of the plan).

The half-cycle path from the capture to the registers did not fit at first.
The stock flow's slow-corner setup slack (``benches/flow.py``, scratch
folders) in the tries:

=====  ==================================================  ==================
Try    Change                                              Slow setup slack
=====  ==================================================  ==================
1      one capture flip-flop, next values selected by it   −0.58 ns (capture
       in the RTL                                          to code, a
                                                           multiplexer and
                                                           three gates)
2      both next values formed for either answer, and      −0.013 ns (a
       the capture with its multiplexers in a module       buffer on the
       that synthesis keeps whole, three copies of eight   eight selects)
       bits
3      six copies of at most four bits                     +0.0014 ns (state
                                                           to the strobe's
                                                           flip-flop)
4      the strobe's flip-flop copies the registered        +0.050 ns (up to
       decode of the last logic cycle (kept)               its capture), with
                                                           the double-tail
                                                           comparator
5      the StrongARM back (1.34), up's input delay 2.15    see the README
       ns at the slow corner and 1.45 ns at the fast one   (listed)
=====  ==================================================  ==================

ABC sees every flip-flop output arrive at once, so it had moved the late
select deep into the next-state logic; the kept module leaves it the last
gate. Synthesis had also merged the strobe's flip-flop with an identical
internal copy, which put a placement buffer on the strobe's output; the
strobe is now its own falling-edge register. The routed strobe arrives
0.88 ns after the falling edge at the slow corner. up's input delay is 1.0
ns for the strobe plus the comparator's measured delay (1.34). With the
double-tail comparator's 0.9 ns every flow row was met; with the StrongARM's
1.15 ns the capture of up misses setup at the slow corner.

The first cut also registered div_en, which has no reset, so a reset
asserted while FROZEN could never restart the stopped prescaler.
``tests/test_control.py`` hung on its second case. div_en and frozen now
follow the state register itself.

1.34 Comparator too slow at ss_cold
-----------------------------------

The comparator bench now also times the strobe to a settled up, for 1 mV
beyond the offset from the pump's 0.5 pF caps (fed through 20 kΩ) into the
logic's input, after a decision the other way. The StrongARM took 1.12 ns
(1.13 ns in the ``.ci/run`` of commit 733f958) at ss_cold, 0.57 ns at tt and 0.41 ns at ff_hot, against the 0.5 ns share
of the decision loop. Its outputs fell together to about 0.55 V, the trip
point of its cross pairs at 1.08 V and −40 °C, where neither pair conducts
much, and stayed there for half a nanosecond while the difference grew with
a time constant of about 130 ps. The three attempts, timed in scratch decks
at ss_cold (the last one in the bench itself), were:

=====  ==================================================  ==================
Try    Change                                              resolve at ss_cold
=====  ==================================================  ==================
1      StrongARM with twice the cross pairs, tail, strobe   1.08 ns
       buffer and output latch
2      a preamplifier (8 µm / 0.5 µm pair, 30 kΩ rppd       1.04 ns
       loads, 20 µA) before a small StrongARM
3      double-tail latch with a weak input tail, NAND       0.87 ns (not kept,
       output latch                                        below)
=====  ==================================================  ==================

The double-tail latch gives 0.48 ns at tt and 0.35 ns at ff_hot, and its
offset sigma over 30 mismatch samples at tt is 7.9 mV (7.3 mV for the
StrongARM). Its bisection needed a strobe as long as the logic's (one logic
cycle), because a 1 ns strobe ended before a near-balanced decision at
ss_cold.

It was not kept. In the ``.ci/run`` of commit 7ee9e8b, which had it, 6 of
the 18 duty_2g runs with mismatch ended outside 48 to 52 % (47.53 to
53.27 %), where the last CI with the StrongARM had 48.24 to 51.08 %; the
coarse search walked up to 14 codes from its preset while the duty moved
away from 50 %, so the coarse windows of those samples read the duty 2 to
3 points off. The same design with the StrongARM put back gave 48.15 to
50.96 % in 12 runs at 2 GHz (tt, ss_cold and ff_hot at 35 % and tt at 65 %,
three samples each, among them four of the six that had failed; scratch
copy, ``signoff sim``; the comparator's own devices are drawn anew with
its circuit, so a sample is not the same part in that block). The
double-tail's kick on the floating caps, which its bisection from a stiff
source does not see, is a likely cause; it was not measured. The
StrongARM is back, the 0.5 ns row stays listed at every corner it misses,
and up's input delay uses its 1.13 ns at ss_cold and 0.41 ns at ff_hot,
each with the Liberty corner it goes with.

1.35 DAC glitch in the first cycles of integration
--------------------------------------------------

With the decision acting at the end of the dump, the code now changes as a
window starts to integrate. In the typical run with the windows of try 1 of
1.33 (scratch copy of the correct bench with the caps, strobe and up saved,
tt, 2 GHz, 35 %) the coarse search
went up, up, down, down between codes 191 and 193 and never saw three
alternating decisions. At code 192 the cap difference at the strobe read
4.97 mV when the code had come from 191 and 3.5 mV when it had come from
193, and the duty of the first cycle after each carry between 191 and 192
lay a point below its settled value. A scratch deck of the DAC alone
(191 to 192 and back, 40 ps edges, the amplifier's gate load) showed the
output moving four steps the wrong way and recovering with about 0.5 ns.
Each bit's n-side switch followed the code input and the p-side switch the
bit's inverter, so a falling bit left its source with both switches off,
its tail node fell, and recharging it drew charge from the output. The error
over the first 3 ns, in steps times ns, is given below (scratch decks at
each corner, both directions).

=========  ====================  ====================  ====================
Corner     Step                  Before                After
=========  ====================  ====================  ====================
tt         191 to 192 and back   −2.84 / +2.85         −0.73 / +0.65
tt         127 to 128 and back   −4.00 / +4.81         +0.03 / +0.25
ss_cold    191 to 192 and back   −3.40 / +3.60         −0.39 / +0.83
ss_cold    127 to 128 and back   −4.84 / +6.19         +0.26 / +0.79
ff_hot     191 to 192 and back   −2.43 / +2.52         −0.92 / +0.70
ff_hot     127 to 128 and back   not run               −0.02 / +0.06
=========  ====================  ====================  ====================

Each switch pair is now driven make-before-break: the complement goes
through an inverter and the true path through a pass gate of matched delay,
then each through two more stages whose last turns a switch on fast and off
slowly. The peak error fell from 4.4 to 8.2 steps to 1.4 to 2.0 steps, and
the settled levels at codes 0, 127, 128, 191, 192 and 255 are unchanged
(tt). The unit driver's widths were set by timing the glitch at the three
corners. A version with the widths rounded to 10 nm and bit 7's switch as
one four-finger device gave up to 1.52 step·ns and was not kept.

1.36 Simulator settings of the whole-corrector runs
---------------------------------------------------

The correct bench was run in 57 scratch copies of the design of commit
942ee5e, one setting each, at tt, 2 GHz, 35 % and for the chosen ones at
ss_cold, 1 GHz, 65 %. The deck's own ``.options`` line overrides the
reltol = 1e-4 of the configuration's header, so the runs had been at
reltol = 1e-3. CPU time moved by up to 8 % with the machine's load at the
same count of Newton iterations. The main rows are given below (duty
difference from the reference run, which keeps every default of ngspice but
reltol = 1e-4).

========================================================  =========  =========  ==========  ==========
Settings                                                  tt         tt CPU     ss_cold     ss_cold
                                                                                1 GHz       CPU
========================================================  =========  =========  ==========  ==========
gear, reltol 1e-4 (reference)                             50.306 %   480 s      49.841 %    625 s
gear, reltol 1e-3, abstol 1e-10, vntol 1e-5, xtrtol 2     +0.029     184 s      −0.102      217 s
as above, TMAX 50 or 100 ps, or a 100 ps print step       +0.028     187 s      not run     not run
trap, reltol 1e-3, abstol 1e-9, vntol 1e-4, xtrtol 2      0.000      133 s      +0.261      163 s
trap, reltol 1e-4, xtrtol 5                               −0.002     231 s      +0.022      275 s
as the fourth, xtrtol 3, or reltol 1.5e-3                 +0.225     115 s      not run     not run
========================================================  =========  =========  ==========  ==========

The typical run froze at cycle 337 on code 189 in every row but the last.
At 2 GHz the step is set by the clock edges (a median of 7 to 9 ps), so the
print step, which ngspice takes as the largest step when none is given,
costs nothing there, and at 1 GHz a larger largest step cost 6 % more
iterations through rejected steps. The ss_cold run is not a clean
reference: at reltol = 1e-4 the operating point fails gmin and source
stepping and falls back to a transient operating point, which leaves the
filtered bias lines unsettled while the bisection probes, and its final
decision at cycle 112 lies within a few hundredths of a point of 50 %. The
settings of the fourth row are adopted for the correct bench and its
supply-ramp run. They agree with the reference on the typical run, where the
bar of 0.15 point applies, and cut its CPU time by 28 % against the
settings before. In the ``.ci/run`` of commit 7ee9e8b they also served the
code sweep and the model bench's carry steps, and the largest code step at
ff_hot, 2 GHz read 0.46 point (row code_step, at most 0.4). Scratch copies
of that commit gave 0.33 point with the settings before and the present DAC,
and 0.43 point with these settings and the DAC before, so the step read
moves with the settings, not with the DAC. The code sweep and the model
bench, which read differences between neighbouring codes, keep the settings
before (Gear's rule, reltol = 1e-3, abstol = 1e-10, vntol = 1e-5).

1.37 Inner nets of the loop at ss_cold
--------------------------------------

With the windows of 1.33 (try 3) and the double-tail comparator of 1.34,
the correct bench at ss_cold, 2 GHz, 35 % was run in a scratch copy that
saves the caps, vcm_ref, strobe, up, dump, cp_en, cp_boost and the code. The run ended as in the bench itself: bracket
183 to 185, preset 181, unfrozen at cycle 400 on code 182, 49.388 %. Read
window by window (differential cap_p less cap_n):

- Coarse windows (71.7 to 103.7 ns): integration 7.98 to 8.00 input cycles.
  The differential is not still in the hold: it jumps by 12 to 14 mV within
  0.4 ns of the pump's stop and comes back to within 2 to 5 mV of its value
  at the stop by the strobe, where it reads 1.3 to 8.9 mV. Within 0.3 ns of
  the strobe the comparator's kick moves it by 7 to 9 mV the other way. In
  the window strobed at 103.68 ns up read 1 at 0.9 ns after the strobe and
  0 at the capture: the decision on that small input was still open when the
  dump began, half a logic cycle after the strobe.
- Code: the coarse search stepped 181, 180, 179, 178, up to 179 and down to
  178, and locked there on alternating decisions. The fine windows then read
  45.8, 49.7, 42.2 and 34.1 mV at the stop (about 8 mV a code) and stepped
  up once a window to 182 without a reversal. The coarse and fine windows
  stand still about five codes apart, the sense-path fault of 1.31.
- Fine windows (135.7 to 231.7 ns): integration 55.95 to 56.00 cycles, the
  differential falls by 4 to 7 mV from the stop to the strobe and by 6 to 8
  mV more in the comparator's kick; every decision was clear.
- Dump: the caps return with a time constant of about 0.6 ns, so after a
  fine window 1.5 to 2.6 mV of a 30 to 38 mV differential is left when the
  next window starts integrating. The common mode starts the dump 40 to
  155 mV above vcm_ref and ends it 7 to 11 mV above.

The run was repeated with the StrongARM back (the design of commit 733f958,
scratch copy, vctrl, vdac and clk_out saved as well). It made the same code
sequence and the same 49.388 %. The hold read as above (a jump of 13 to
14 mV within 0.4 ns of the stop, 2.5 to 8.9 mV at the strobe in the coarse
windows), and the StrongARM's kick moved the differential by 8 to 9 mV in
coarse windows and 4.5 to 6 mV in fine ones within 0.3 ns. In the coarse
windows strobed at 95.70 and 103.68 ns up at 0.9 ns after the strobe
differed from up at the capture, so at ss_cold a decision on a few
millivolts is still open when the dump starts 1 ns after the strobe. From
release to cycle 400 vctrl_p less vctrl_n averaged −1.1 to −2.3 mV in
stretches of 16 to 50 ns, with 53 to 102 mV peak to peak of clock-rate
ripple, though ana_sel is low; vdac_p less vdac_n followed the code (about
2.8 mV a code, 164 mV at code 182); clk_out swung −0.05 to 1.14 V.

The late decision, the hold ripple, the kick, the slow dump and the ripple
on the neutral analog control are the sense path's, and are repaired with
it. The whole-corrector rows that the logic before met stay met with these
windows (``.ci/run`` of commit 733f958).

1.38 Sense-path case kept for its repair
----------------------------------------

In the ``.ci/run`` of commit 942ee5e, at ss_cold, 2 GHz, 35 % input and no
mismatch, the coarse search walked from its preset 181 down to 178, the fine
search walked back to 181, and the run ended unfrozen at 48.77 % after 400
cycles. The same case with the logic of 1.33 (try 3) ends unfrozen at 49.39 %
on code 182 (1.37). The pump's hold ripple and the comparator's kick that it
shows are the faults that the sense path's repair takes.


1.39 The prescaler lost input edges at ss_cold with mismatch
------------------------------------------------------------

In the ``.ci/run`` of commit 056d2cf (a comparator tried on its own branch,
1.40) the correct run at ss_cold, 2 GHz, 35 % input, mismatch sample 3 gave
no figure: its closing window held 12 whole cycles where 16 were asked. A
scratch copy of that run with the inner nets saved showed div_clk rising
only 12 times in 245 ns, so the logic never left its analog phase. The same
deck with the prescaler's nets saved (first 41 ns) showed why: a 35 % input
leaves the input stage's output amp high for 175 ps, amp rose from 0.08 V
to only 0.83 V in that time, and the inverter behind it (1 / 2 µm) pulled
clk_div down only to 0.50 to 0.54 V, not far enough for the first TSPC
stage to precharge. The stage was a mirror-loaded pair at 250 µA.

Standalone prescaler decks at ss_cold, 2 GHz, 35 and 65 %, 30 mismatch
samples each (scratch), measured the narrowest low pulse of clk_div below a
quarter of vdd and the narrowest high pulse above three quarters:

- as drawn: 3 of 30 samples at 35 % lost edges, with low pulses of 4 to
  32 ps;
- inverter NMOS 2 µm: no lost edge in 120 runs, narrowest low pulse 72 ps,
  high 137 ps;
- that and a 1:1 mirror: 7 of 113 runs at 65 % lost edges, with high pulses
  of 102 to 107 ps, so the balance of the two halves matters as much as
  their speed;
- kept: tail 375 µA (pair 7.5 µm, loads 9 and 6.75 µm, the same 3:4 copy)
  and a 3 / 3 µm inverter: no lost edge in 60 runs at ss_cold and 16 at tt
  and ff_hot, narrowest low pulse 97 to 106 ps and high pulse 139 to 145 ps
  at ss_cold. (The 3 / 3 µm inverter was later put back to 1 / 2 µm with
  the 375 µA stage, end of 1.42.)

The prescaler bench now counts the input cycles over four divided periods
from the 16th input cycle on, and the own row prescaler_edges asks for
exactly 16 at 2 GHz, 35 and 65 %, at every corner with ten mismatch samples
each. With the stage as drawn before, ten samples at ss_cold lost edges in
one run of 20 (``signoff sim``, scratch copy); with the 375 µA stage and the
3 / 3 µm inverter, none of 60 runs at the three corners did. That stage
drew 0.36 to 0.40 mA at ss_cold, 0.43 to 0.46 mA at tt and 0.50 to 0.51 mA
at ff_hot while running (the bench, ``signoff sim``). The prescaler is the last block of the netlist, so its new
sizes leave the other blocks' mismatch draws as they were (a two-device
deck showed a device's draw unmoved by the size of the device after it).

1.40 Comparator with a preamplifier, kept on its own branch
------------------------------------------------------------

A comparator of two resistor-loaded preamplifier stages before a
double-tail latch (branch ``comparator-preamp``, design notes there) met
its own rows in the ``.ci/run`` of commit 056d2cf: strobe to a settled up
0.42 ns at ss_cold, 0.30 ns at tt, 0.23 ns at ff_hot, a kick of 0.007 to
0.015 mV on the pump's caps, an offset sigma of 3.56 mV over 30 samples at
tt, and with up's input delay taken from it the flow's slow setup slack was
+0.09 ns. That run failed on the prescaler of 1.39 and took 63.9 minutes.

With the prescaler of 1.39 on that branch, the correct run at ss_cold,
2 GHz, 35 %, mismatch sample 1 ended unfrozen at 47.41 % (``signoff sim``,
scratch copy): its bisection was now monotonic and preset code 175
(48.7 %), but the coarse search stepped down to 169 and then cycled between
169 and 171. With the nets saved, the caps' differential in the hold swung
by about ±17 mV at the clock's rate around its held value, and the common
mode fell by 68 mV in the 1 ns from the pump's stop to the strobe: the
steering switches keep toggling while the feet are off, and each edge kicks
the cascode's source, which then takes charge from its cap. The decisions
followed the value 0.3 ns after the strobe, 4 to 6 mV below the value at
the strobe. The same run without the prescaler of 1.39, in that
``.ci/run``, read non-monotonic duties in its bisection (10.8 % at code 191, 72.6 % at 207,
54.4 % at 223) and ended at 51.19 %.

Two ways of keeping the steering still in the hold were tried on that
branch (scratch copies, ``signoff sim``, 2 GHz, 35 %):

- NAND gates holding both switches on while idle. The hold went quiet (the
  differential moved by under 0.3 mV from the strobe to 0.35 ns after it),
  and the pump_sense bench read −0.01, −0.05 and +0.59 point at tt, ss_cold
  and ff_hot (+0.06, −0.01 and +0.74 before). But at tt without mismatch
  the coarse search walked up to code 192 (50.79 %), and the fine search
  came back only to 189 by cycle 400, unfrozen at 50.29 %: freeze_typical
  lost. In that circuit the switch that was off at the end of a window
  turns on while the feet are still turning off, and draws from its cap.
- The steering released by cp_en two gates before the feet turn on and held
  two gates after they turn off. pump_sense read +0.04, −0.12 and +0.60
  point. At tt without mismatch the run again ended unfrozen, at 50.25 % on
  code 189 after reaching 192, and the two mismatch samples at tt ended at
  51.40 and 51.54 %. The coarse windows read zero at about 50.55 % and, from
  the values of three fine windows at the strobe, the fine ones at about
  49.8 %: with the hold still, the coarse and fine windows stand further
  apart than before (1.31).

The hold's ripple and the windows' fixed charge are the sense path's, and
the comparator waits for that repair on its branch. The StrongARM stays on
the main line, with comparator_resolve and flow_slow_setup listed.

1.41 The DAC's major carry at the code step's limit
---------------------------------------------------

The ``.ci/run`` of commit fef8a70 (the prescaler of 1.39) failed on
code_step alone: 0.4001 point at ss_cold, 2 GHz (at most 0.4), on the step
from code 127 to 128, where the ``.ci/run`` of commit 733f958 had read
0.37 with the same DAC. The code sweep ran Gear's rule at reltol = 1e-3,
and at that tolerance one code's step moves between runs by more than the
row's margin.

- Try 1, commit 3ebc490: a local diode of twenty unit fingers in place of
  eighteen, a tenth off every step. Its ``.ci/run`` read 0.456 point on the
  same step at reltol = 1e-3. A scratch code sweep at reltol = 1e-4 read
  0.376 point on that step, but 0.479 point a code from code 80 (32.45 %) to
  96 (40.12 %): below about 40 % at ss_cold, 2 GHz the transfer steepens,
  and with the smaller steps code 80 came inside the 18 points around 50 %
  that the row reads. The smaller DAC also took the 1 GHz reach at ff_hot,
  105 °C to 53.04 % (56.53 % before). Not kept.
- Try 2, kept: eighteen diode fingers as before, and bit 7's 128 fingers
  drawn 0.15 % narrower. The DAC's step bench (``signoff sim``) read the
  step at the major carry as −0.09, −0.002 and −0.14 LSB from one mean step
  at tt, ss_cold and ff_hot, against +0.09, +0.21 and +0.03 before: bit 7
  had stepped 0.21 LSB more than bits 0 to 6 together at ss_cold. The code
  sweep at 2 GHz now runs at reltol = 1e-4 (Gear's rule; 1 GHz keeps
  reltol = 1e-3, where a code moves the duty half as far). At ss_cold,
  −40 °C its operating point then failed ("timestep too small") until those
  settings took rshunt = 1e12 Ω (1 pA a volt from every node), the remedy
  that the comparator's branch of 1.40 needed for the operating point of its
  forward decks.

1.42 Clean-clone CI of the prescaler's repair
---------------------------------------------

The ``.ci/run`` of commit 0ce0a1c (clean clone, empty HOME, 8 cores, 44.7
minutes) ended SIGNOFF FAIL for mundcc and PASS for da and lc. What it read:

- Met: duty_1g 49.42 to 51.15 % and duty_2g 48.08 to 50.88 % (18 runs each,
  three mismatch samples); correct_typical 50.27 % (bracket 187 to 189,
  preset 185, frozen at cycle 349 on code 189); correct_corners 49.75 to
  50.38 %; code_step 0.21, 0.26 and 0.23 point at 1 GHz and 0.31, 0.37 and
  0.32 point at 2 GHz (tt, ss_cold, ff_hot); dac_carry_dnl −0.09, −0.002 and
  −0.14 LSB; prescaler_edges 0; analog_loop 48.64 to 49.42 %; cal_time 1.74
  to 2.13 µs; dither 0.31 to 0.53 point; model_agreement 0.35 point; power
  4.19 mW; the three planted faults caught (259 s), the wide DAC unit now on
  dac_carry_dnl. Freeze by cycle 400: 6 of 18 runs at 1 GHz and 8 of 18 at
  2 GHz (listed rows).
- Failed: supply_ramp_reset gave no figure. Its transient stopped at
  2.79 µs, before the clock starts for the search, with "timestep too
  small" (trapezoidal rule, largest step 200 ps). The same bench passed in
  the ``.ci/run`` of commits fef8a70 (50.40 %) and 3ebc490, which differ from
  this one only in the DAC's bit 7 and the code sweep's settings, so the
  stop is numerical, and the ramp's settings are to be made robust before
  landing.
- Found in the run: prescaler_edges ran its ten samples at tt alone, since
  the row names no corners and samples are drawn only at the corners a row
  names; the samples at ss_cold and ff_hot ran only in ``signoff sim``
  (1.39). The row is to name the three corners.
- Time: 395 run-minutes in all (correct 11738 s, code sweep 1622 s with
  2 GHz at reltol = 1e-4, the DAC fault 29 s against 839 s on the model
  bench, the prescaler row 72 s), and the own rows of the code sweep and
  the supply ramp now start before the forward runs. The supply ramp's run
  stopped after 200 s, where it takes about 600.

After that run, in scratch copies of commit 0ce0a1c (``signoff sim``,
supply_ramp at tt): unchanged, the transient stopped again at 2.78978 µs;
with Gear's rule at reltol = 1e-3 it stopped at 2.07 µs; with the ramp's
largest step at 150 ps in place of 200 ps it ran through, froze at cycle
432 on code 189 and read 50.37 % (522 CPU-seconds). The ramp's largest
step is now 150 ps, and prescaler_edges names tt, ss_cold and ff_hot. These
two changes have not been through ``.ci/run``; the branch is not landed.

Also read in the ``.ci/run`` of commits fef8a70, 3ebc490 and 0ce0a1c, and
not yet traced: the forward bench at ff_hot, 2 GHz, 65 %, −40 °C (reset,
code 128) gives a converter shift of −24.1 points (clk_out 17.8 % against
41.9 % at the amplifier's output), where the ``.ci/run`` of commit 733f958
read within −0.52 to +0.79 points wherever the clock ran. The first of
those runs differs from 733f958 only in the prescaler of 1.39 and the rows,
so the prescaler is the cause (traced below); the row converter_shift was
listed before and still is, and the closed-loop runs at that corner read
48.95 to 50.54 %.

Traced after that run (scratch copies, ``signoff sim`` forward at ff_hot,
2 GHz, 65 %, −40 °C): the deck with the old prescaler reads a shift of
+0.67 point, and with the new one the DAC's differential output sat at
−447 mV from 9 to 12 ns, the level of code 0, so code 128 had not been
loaded in reset when the bench read the duty. The old input stage with the
new 3 / 3 µm inverter fails the same way (−24.07 points), and the new
375 µA stage with the old 1 / 2 µm inverter reads +0.67 point. The
prescaler alone at ff, 1.32 V, −40 °C divides from its first input edge
with either inverter, so what holds the load back in the whole deck was not
found. The 375 µA stage with the 1 / 2 µm inverter lost no edge in 60
standalone runs at ss_cold, 2 GHz, 35 and 65 % with mismatch (narrowest
clk_div pulses 72 ps low and 149 ps high), and the prescaler is now that
stage with the old inverter. Not yet through ``.ci/run``.

1.43 The prescaler bench's operating point at ss_cold, and the search's cycles
------------------------------------------------------------------------------

The ``.ci/run`` of commit 5ffd5d9 (clean clone, empty HOME, 8 cores, 53.1
minutes, nothing else running) ended SIGNOFF FAIL for mundcc and PASS for da
and lc. Every row met before was met again: duty_1g 49.20 to 50.94 % and
duty_2g 48.08 to 50.98 %; correct_typical 50.27 % (bracket 187 to 189,
preset 185, frozen at cycle 349 on code 189); supply_ramp_reset 50.37 %
(frozen at cycle 512 on code 189, 492 CPU-seconds), so the ramp's 150 ps step
ran through; code_step 0.24, 0.26 and 0.23 point at 1 GHz and 0.31, 0.37 and
0.33 point at 2 GHz; dac_carry_dnl −0.09, −0.002 and −0.14 LSB; the forward
bench at ff_hot, 2 GHz, 65 %, −40 °C back at +0.67 point with the old
inverter (1.42). Freeze by cycle 400: 6 of 18 runs at 1 GHz, 7 of 18 at
2 GHz.

What failed was the new row prescaler_edges: at ss_cold, mismatch sample 4,
35 and 65 %, the prescaler bench's operating point failed gmin stepping
(singular matrix at the internal nodes of the bias resistors), source
stepping and the transient fallback, so two of its 60 runs gave no figure.
In a scratch rerun of the row at ss_cold, samples 1 to 4, without the
option below, all eight operating points went to the transient fallback;
the other runs of the CI were not read for it. With every node given
1e12 ohm to ground (rshunt, 1 pA a volt, against the stopped prescaler's
0.34 to 0.46 µA at ss_cold), ``signoff sim`` of the row at tt, ss_cold and ff_hot,
ten samples each, converged all 60 operating points by dynamic gmin stepping
and read no lost edge. The bench keeps that option.

Fewer search cycles. The bisection takes seven probes of eleven cycles (77
of the correct run's 490 cycles); seven is the fewest for a 2-code bracket
from 256 codes. Each probe waits six cycles from code_init, which allows for
a whole div_clk period before the counter takes the code and two cycles for
the DAC. A search that found a rising edge of div_clk from the first probe's
load and set each later code half a cycle before an edge (eight cycles a
probe, at most 62.5 in all) was run in a scratch copy at tt and ss_cold, 2 GHz, 35 %.
At ss_cold it found the same bracket (183 to 185) and 49.744 % against
49.744 %. At tt it read code 191 at 49.65 % where the six-cycle probe reads
50.59 %: two cycles after a jump of 64 codes the DAC has not settled (in
the DAC bench the carry from 127 to 128, where every bit switches, settles
to 1 % of its step in 2.1 ns at tt and 2.9 ns at ss_cold, four to six
cycles at 2 GHz). The bracket moved to 191 to 193 and
the preset to the final code itself. The cut is not kept; the probes wait
six cycles.

The whole corrector's deck, its paused run and the probe, which the correct
bench, the code sweep and the model bench share, moved from the correct
bench into the package (``mundcc.corrector``), so that the benches import
only the package.

The ``.ci/run`` of commit eb149de (clean clone, empty HOME, 8 cores, 52.0
minutes, 454 run-minutes, nothing else running) was green: SIGNOFF OPEN for
mundcc with 26 of 35 rows met, prescaler_edges among them (no lost edge in
60 runs), and PASS for da and lc. The figures compared with the run of
commit 5ffd5d9 above (correct, code sweep, range, model, agreement, supply
ramp, analog loop, power, flow, forward at 2 GHz) read the same; CPU times
moved with the load, and the faults took 274 s.

1.44 The pump's windows, read in whole clock cycles
---------------------------------------------------

The model bench read each window's clock duty as the share of time that
clk_out spent above vdd/2, with each sample held to the next time point.
Over the 8 cycles of a coarse window that share was off by up to 0.9 point:
the same 48 % source read 47.92 % in a coarse run and 48.82 % in a fine one,
whose clock has a high time of 241.8 ps in every cycle (ss_cold, scratch
deck). The bench now runs the windows at 48, 50 and 52 % and fits a line
through the caps' differential at the strobe against the duty of whole
clock cycles with interpolated crossings. It prints, for each window, the
duty at which the caps stand still (less 50 %), the gain, the fixed charge
that the line gives at 50 % and the fit's residual, and rows
``sense_coarse``, ``sense_fine`` and ``sense_difference`` judge them
(±0.3 point).

The loop model keeps the parameters it was shown to agree with, from the
48 and 52 % runs and the held-sample share. With the whole-cycle reading
feeding the model instead, the agreement bench at tt read 0.87 point
(scratch copy, the row asks for 0.5): the transistor loop settled at 49.92 %
where the model, standing at the pump's own 50.64 to 50.86 %, settled at
50.79 %. The model sees neither the comparator's kick nor the hold's
ripple (1.45, 1.47), the loop's other offsets; how much each moved the
transistor loop here was not measured. It takes the whole-cycle figures when the pump and comparator
below are repaired.

In the ``.ci/run`` of commit b60ec50 (green, 44.2 minutes) the windows stood
still at +0.86 (coarse) and +0.64 (fine) points from 50 % at tt, −0.46 and
+0.96 at ss_cold, +1.51 and +0.83 at ff_hot, the hold of a fine window
drifted by +10.7, +7.0 and −7.0 mV, and the StrongARM kicked the caps by
−3.14, −0.08 and +5.29 mV; every other row read as in the run of commit
eb149de.

1.45 Inner nets of the pump at ss_cold and ff_hot
-------------------------------------------------

The model bench's pump deck was run in a scratch copy at 47, 50 and 53 %
with the caps, vcm_ref, the sinks' feet, the x nodes between cascode and
switches and the loads' gate line saved. At 50 % the windows read:

=================  ============  ==================  ==============  ================
Window             Feet on, off  Caps' CM above       Gate line       Differential in
                   after cp_en   vcm_ref, peak/stop  start/lowest    the hold
=================  ============  ==================  ==============  ================
ss_cold, coarse    0.60/0.90 ns  +201/+197 mV        0.304/0.237 V   −21 to +15 mV
ss_cold, fine      0.57/0.66 ns  +196/+58 mV         0.445/0.386 V   −5 to +9 mV
ff_hot, coarse     0.29/0.48 ns  +204/+178 mV        0.576/0.472 V   −32 to +38 mV
ff_hot, fine       0.27/0.34 ns  +226/−26 mV         0.770/0.685 V   −8 to +23 mV
=================  ============  ==================  ==============  ================

vcm_ref itself moved by under 8 mV. What moves, and why:

- The loads are opened while idle and fall into triode. Their channel
  charge kicks the shared gate line down by 60 to 100 mV when they close
  at the start of a window, so the loads run strong and the common mode
  rises by about 0.2 V. The feedback takes tens of ns to bring it back, so
  a coarse window ends with the common mode still about 0.19 V high.
- The sinks are switched at their feet. Each start forms their channels
  from the bias line, whose 2 pF filter recovers through 100 kΩ, so the
  sink current is low through the window. The fine window's effective
  current was 22 to 35 µA of the 40 µA that the mirror gives (the model
  bench's i_cp_fine_ua, ss_cold to tt).
- In the hold the feet are off but the steering switches keep toggling
  with clk_out, so the x nodes swing by 0.3 to 0.6 V and share charge with
  the caps at every edge. The differential swings by tens of mV in the
  coarse windows, and the strobe samples it at one fixed phase, which is
  a fixed charge of each window.

1.46 A repaired pump, not landed
--------------------------------

A pump that mends the faults of 1.45 was built and run in scratch copies.
It is not on the main line, because of the open faults at the end of this
note.

- Each side's switches are enabled by a true single-phase flip-flop, the
  p side's clocked by clk_out and the n side's by its inverse, five and six
  inversions ahead of the switches' NOR drivers. A window then holds whole
  pulses only, as many of each side, whatever the phase of cp_en against
  clk_out (8 and 56 of each in every run read). A side parks a fixed time
  after its own last pulse, the same for both sides at 50 %.
- The sinks are never switched at their feet; parked, they sit in triode at
  zero drain voltage with their channels formed.
- A parked side's cascode gate is pulled to ground, so the cap holds
  whatever the x node does, and its load is steered to a dummy diode, so it
  never leaves saturation and the gate line is not kicked.
- The boost switches share the base switches' gate drive; their pulses go
  to the cap in a coarse window and to vdd in a fine one. With a driver of
  their own the boost path's edges had put 1.6 points between the windows
  at ss_cold.
- The loads are 50 µm × 2 µm, the boost replica half the boost sink and the
  charge its switch shares (20 µm, behind a 16 µm enable: behind the 4 µm
  one the coarse common mode at ff_hot ended 158 mV below vcm_ref, behind
  16 µm 118 mV), and a flip-flop output's dip at the clock edge is
  kept from the loads and cascodes by a filter that passes a park at once
  and a release two inversions late.

Scratch figures of that pump (the pump deck of the model bench, 2 GHz,
interpolated whole cycles; ``signoff sim`` for the benches):

- standing duty, coarse and fine: tt −0.38 and −0.16, ss_cold −0.51 and
  −0.21, ff_hot −0.25 and +0.01 point, so the windows agree within
  0.30 point at every corner, and within 0.10 point at 1 GHz;
- pump_sense +0.29 point tt and +0.10 ff_hot, and the hold moved by
  −0.007 and −0.0004 mV; at ss_cold the later side parked 6 ps after the
  strobe in this bench's phase of cp_en, so the bench gives no figure;
- cmfb phase margin 49.2 to 50.9° (57° before), power at tt 4.95 mW with
  the comparator of 1.47 (4.19 mW before);
- the correct bench with the comparator of 1.47, no mismatch: at 2 GHz 5
  of 6 runs froze by cycle 400, with 49.43 to 50.23 %; the ss_cold, 35 %
  case of 1.38 froze at cycle 349 on code 183, bracket 183 to 185,
  49.75 %; at 1 GHz 3 of 6 froze, 49.43 to 50.70 %, where the 35 % runs'
  coarse search locked 1 to 4 codes above the bracket and the fine search
  walked down a code a window; agreement 0.13 point at tt.

Open faults of that pump:

- The analog loop at ss_cold, 2 GHz, 35 % stopped the clock at −40 and
  105 °C. With clk_out stopped the flip-flops stop and their weak pull-ups
  park the pump, so it cannot integrate the stopped clock back to life as
  the old pump did. A stopped clock must leave the pump running, and the
  dump alone park it.
- The correct run at ss_cold, 2 GHz, 35 %, mismatch sample 1 lost its
  operating point (timestep too small): the flip-flops' dynamic nodes have
  no DC path while the clock is still.
- The sampling stage is still one inverter. Its ratio moves the standing
  duty by about 2 points a micrometre of its PMOS through its edges; its DC
  threshold moves by only 1 to 2 mV for 0.2 µm (operating-point decks at
  the three corners). The inverter is 4 µm over 2 µm, where the figures
  above were read at all three corners, which is still a width chosen by
  reading the pump, not a threshold set by construction. Three stages whose
  threshold is set by construction were tried and dropped: an NMOS pair on inputs lifted
  halfway to vdd with resistor loads, whose low output cannot fall below its
  tail node (0.52 V at tt) and so never switched the next inverter; two
  mirror-loaded amplifiers with their inputs swapped, whose outputs lagged
  by 170 ps (NMOS) or gave the p side 20 to 148 ps pulses against the n
  side's 237 ps (PMOS), as the moving input sits on different devices of
  the two; and latch enables in place of the flip-flops, whose open time at
  ss_cold filled the half period, so no pulse passed.

Two of those faults were mended in the scratch copy after the ``.ci/run``
above. Weak pull-downs on the enables in place of the pull-ups, with the
dump parking both sides, let a stopped clock leave the pump running: the
analog loop at ss_cold then read 48.87 % at 105 °C. With 1e12 Ω from every
node to ground (``rshunt``, as the DAC step settings already use) the
operating point held at −40 °C (49.08 %) and with mismatch. The correct
bench at ss_cold, 35 %, with two mismatch samples then froze 2 of 3 runs at
2 GHz (49.37 to 50.28 %, final codes within the bracket or one below it)
and none of 3 at 1 GHz (50.71 to 51.93 %, final codes 1 to 6 above the
bracket), so the 1 GHz coarse search is the next fault to trace.

1.47 Comparator with a preamplifier and a double-tail latch
-----------------------------------------------------------

A comparator of two resistor-loaded NMOS preamplifiers (resistor tails, so
the 0.65 V common mode at ss_cold needs no headroom) before a double-tail
latch and a single output gate was built in a scratch copy. Its bench,
which now also prints the kick on the caps, read:

=========  ==========  ==========  ===========  ===============
Corner     Offset      Strobe to   Kick on      Supply current
                       up          the caps     (strobe low)
=========  ==========  ==========  ===========  ===============
tt         −0.06 mV    0.28 ns     0.038 mV     98 µA
ss_cold    −0.06 mV    0.43 ns     0.035 mV     65 µA
ff_hot     −0.06 mV    0.20 ns     0.036 mV     138 µA
=========  ==========  ==========  ===========  ===============

Over 30 mismatch samples at tt the offset sigma was 2.1 mV and the kick
stayed within ±0.1 mV. The StrongARM kicks −3.1 mV at tt and +5.3 mV at
ff_hot (at ss_cold it resolves so late that most of its kick falls outside
the 0.5 ns that the bench reads). With up's input delay cut from 2.15 to
1.45 ns, the flow's slow setup slack of the last CI (−0.21 ns) would become
about +0.49 ns; the flow was not rerun with it.

In the loop the preamplifier lags. In the correct run at ff_hot, 2 GHz,
35 % (scratch copy with the caps, strobe, up and the pump's enables saved),
the coarse windows read −1.3 and −5.8 mV at the strobe and the comparator
answered up to both, and −7.5 and −12.6 mV and it answered down; the code
cycled 189, 190, 191, 190 with a period of four windows and never locked.
The preamplifiers still carry the caps' ripple of the window's last pulses
(±40 mV in a coarse window) 0.3 ns before the strobe. The comparator waits
with the pump of 1.46 for that to be mended.

1.48 Calibration from code 128 and the memory of a window
---------------------------------------------------------

The calibrate bench runs the whole corrector from code_init 128 until
frozen rises (3000 input cycles at most). On the design before this change
(commit c05958e) at ss_cold, 2 GHz, 35 % it froze at cycle 1230 on code 183
with 49.85 % (``signoff sim signoff/mundcc.toml calibrate --corner ss_cold``).
Coarse tuning reached code 180 near cycle 878 and locked on 179, 180, 179, so
the four-window cycle that a run of the same case had shown (178, 179, 180,
179, 178, ... for 69 windows) did not repeat in this bench. It appears when
the comparator's threshold lies within the memory of one code's reading,
which sub-millivolt differences between runs decide.

The memory itself was read in a scratch copy from code 178 with the caps,
vcm_ref, the strobe, up, the dump and cp_en saved:

- The dump did not return the caps to vcm_ref. A coarse window at ss_cold
  left both caps near 0.59 V, where neither the dump's PMOS nor its NMOS
  conducts well at 1.08 V and −40 °C, so in the 2 ns dump the differential
  fell only from 5.0 to 1.34 mV (27 % left) and the common mode rose to
  0.62 V against vcm_ref at 0.65 to 0.68 V.
- vcm_ref moved between 0.641 and 0.711 V from window to window, as each
  dump shared the caps' common-mode error with its 1 pF.
- The strobe read code 179 at 4.33 mV when the code had come from 178 and
  at 1.69 and 1.63 mV on the later visits, against about 2.5 mV between
  neighbouring codes.

The pump of 1.49 holds the caps' common mode near its own level through a
window (vcm_ref at 0.755 to 0.757 V through the coarse windows of the same
case), its dump leaves 0.01 to 0.03 mV of the previous differential, and
the pump has parked a logic cycle before the strobe. What is left is the
forward path's settling after a code step: in the run below, the duty of
the first four cycles after a step from 179 to 180 read 0.24, 0.12, 0.10
and 0.01 point below the settled value, and after a step from 181 to 180
0.41, 0.22, 0.07 and 0.04 point above it, so code 180 read 3.63 mV when
approached from below and 2.33 mV from above, about a third of a code.
The DAC's output pole (2 kΩ with 0.2 pF against the clock's feedthrough)
sets that settling, and it is not changed here. Coarse tuning therefore also
locks on two pairs of equal decisions in opposite directions (up, up, down,
down or the reverse), the toggling that a code read a little differently
from either side gives, besides three alternating decisions.

Inner nets of the final design, calibrate bench in a scratch copy at
ss_cold, 2 GHz, 35 % from code 128 with the caps, the strobe, up, the dump,
cp_en and the pump's enables and switch drives saved (frozen at cycle 1118
on code 182, 49.50 %):

- Coarse windows: each side's enable fell 0.5 to 0.6 ns after cp_en rose
  and each side ran six pulses; after cp_en fell the last pulses ended
  0.9 ns later and the differential stayed within 0.1 mV from there to the
  strobe, 1.1 ns on. The strobe read 17.35, 13.54, 10.19, 6.71, 3.63 and
  −0.46 mV at codes 176 to 181, then 2.33 mV at 180. The comparator moved
  the caps by −0.4 to −0.9 mV within 0.3 ns of the strobe, and up settled
  before the dump. Coarse tuning went 180, 181, 180 on up, down, up and
  locked on the alternation.
- Fine windows: 54 pulses each side, readings 17.72, 1.16 and −15.30 mV at
  codes 181, 182 and 183 (about 16 mV a code), the dump left −0.01 to
  −0.03 mV, and the first reversal froze code 182.

In the ``.ci/run`` of commit 1279a7e the calibrate bench (ss_cold, 2 GHz,
35 %, from code 128) froze at cycle 1198 on code 182 and read 49.47 %
(rows calibrate_freeze and calibrate_duty). ``make calibrate`` runs the
same bench at tt, ss_cold and ff_hot, 1 and 2 GHz, 35 and 65 %
(``doc/calibration.rst``).

1.49 The coarse window at ff, 1.32 V, −40 °C, and the pump's windows
--------------------------------------------------------------------

A window-sequence deck (scratch) runs the pump and the comparator through
coarse and fine windows with the logic's timing, at 47 to 53 % clocks from a
two-stage driver into 50 fF, and fits the strobe reading against the duty of
whole cycles of clk_out. With the pump before this change it gave the
standing duty (less 50 %) of the coarse and the fine window below.

=================  ================  ==============
Corner             Coarse            Fine
=================  ================  ==============
tt                 +1.25             +0.54
ss_cold            −0.66             +0.69
ff_hot             +1.85             +0.65
ff, 1.32 V, −40 °C +2.20             +0.45
=================  ================  ==============

The coarse window at ff, 1.32 V, −40 °C stood 2.2 points high, as found in
the correct runs there, where coarse tuning locked seven to eight codes
above the 50 % code and fine tuning had not walked back by cycle 400. The
switches that keep toggling in the hold and the loads that fall into triode
while idle make a fixed charge of each window, which weighs most in the
short coarse window (1.45).

The pump of 1.46 mends those. In the same deck at the phase of the clock
first tried its coarse and fine windows stood within −0.30 to +0.12 point
at tt, ss_cold, ff_hot and eight crossings of supply and temperature, but
over seven phases of the clock against cp_en at tt the coarse window moved
from −0.69 to +0.06 point: where cp_en's edge met one side's clock edge,
that side took one pulse fewer than the other (7 against 8, counted from
the switch drives). Three ways of making both sides open and close on one
sampling of the enable were tried:

=====  ==================================================  ==================================================
Try    Change                                              Result (coarse window, deck, 2 GHz)
=====  ==================================================  ==================================================
1      a synchronizer flip-flop for both sides: dynamic,   dynamic: its output dip at the clock edge upset the
       then static on the chains' first inverter, then     p side's flip-flop at ff, 1.32 V, −40 °C; static:
       static with an inverter of its own                  equal counts, but −0.57 tt, −0.68 ss, 1.32 V,
                                                           105 °C, as the chains' loading moved
2      the n side's flip-flop takes the p side's choice    tt −0.10 to −0.18 over four phases, ff, 1.32 V,
       half a period later (kept)                          −40 °C −0.02 to −0.04, ss, 1.32 V, 105 °C −0.17
                                                           to −0.19; ss_cold −0.36 to +0.17, where the hand
                                                           over only just fits the half period
3      longer chains, so both flip-flops have five         equal counts at ss_cold, but −0.89 tt and −0.38
       inversions; a phase splitter with two equal         to −0.93 ss_cold; splitter +0.6 to +1.5; clock
       chains; the p side's flip-flop on clk_out           on clk_out −0.3 to −1.2
=====  ==================================================  ==================================================

In the long chains of try 3 the first inverter's PMOS moved the coarse
window by about 4 points a micrometre (3.5 µm −2.1, 4 µm −0.9, 4.5 µm
+0.05, 5 µm +0.85 point at tt), and at ss_cold twice as fast, so every
change of the chains' loading moved the standing duty by tenths of a point.
The sampling stage sets the offset through its edges, as 1.46 found, and no
stage whose threshold is set by construction has worked at 1.08 V with
thresholds of 0.53 V (1.46). Try 2 is kept.

With try 2 the pump also finishes the pulses under way when cp_en falls, up
to 1.6 ns later at ss_cold, which left the strobe of the windows before
(1 ns after cp_en) reading the last pulse. The logic now ends integration
at the falling edge of div_clk in the window's second-last logic cycle, as
the architecture's window has it: 6 and 54 input cycles, and a full logic
cycle of hold.

In the ``.ci/run`` of commit eeb8655 (2026-12-25) the model bench read the
coarse and the fine window standing still at −0.09 and −0.13 point at tt,
−0.12 and +0.02 at ff_hot, and −0.78 and +0.04 at ss_cold, so sense_fine is
met at every corner and sense_coarse and sense_difference at tt and ff_hot
(they read +0.86, +1.51 and +0.23, +0.67 before). At ss_cold the coarse
window stands 0.78 point low, the difference 0.82 point; these two rows
stay listed with the three tries above as their recorded attempts, the
best figure being this run's. The same run's duty_2g_ff_cold read 49.45 to
50.80 % in the four runs that gave a value (1.50 gives the other two).

``make crossings`` (2026-12-25, circuits and benches of commit 1279a7e) read the model bench at the
crossed corners: coarse and fine window +0.12 and +0.00 point at ff,
1.08 V, 105 °C, −0.11 and −0.00 at ff, 1.32 V, −40 °C, −0.05 and +0.03 at
ff, 1.32 V, 105 °C with wcs passives, and −0.97 and −0.11 at ss, 1.08 V,
−40 °C with bcs passives. The windows stand within the rows' ±0.3 point
wherever the transistors are ff, and 0.8 to 1 point low in the coarse
window wherever they are ss at 1.08 V and −40 °C, where the pump_sense
bench shows the hand-over of 1.51 missing; whether that miss sets the
coarse window's offset was not traced. The pump_sense bench read −0.06 point at ff, 1.32 V, −40 °C
(+0.60 with the pump before) and +0.41 at ff, 1.32 V, 105 °C with wcs
passives (+0.79 before). The tt crossings of supply and temperature were
not run.

1.50 Operating point under KLU, and the cost of the larger pump
---------------------------------------------------------------

In the ``.ci/run`` of commit eeb8655 mismatch sample 1 of duty_2g_ff_cold
gave no value at 35 and 65 %: dynamic and true gmin stepping and source
stepping failed, KLU reported singular matrices at the inner nodes of the
resistors and of one converter transistor, and the transient operating
point ended at NaN. The deck of that run, with only its options changed,
gave:

=======================================  =====================================
Solver and shunt                         Operating point
=======================================  =====================================
KLU, rshunt 1e9 Ω (the run)              failed
KLU, rshunt 1e10 Ω                       failed
KLU, rshunt 1e8 Ω                        source stepping
Sparse, rshunt 1e9 Ω                     dynamic gmin stepping
Sparse, rshunt 1e12 Ω                    failed
Sparse, no shunt                         dynamic gmin stepping
=======================================  =====================================

On Sparse with rshunt 1e9 Ω the operating point of each of the 48
mismatch decks of that run converged (four of them, ff_hot sample 3,
through source stepping). The two runs repeated on Sparse
(``signoff sim ... correct --corner ff_hot --samples 2 --at temp=-40``)
read 50.50 % (35 %) and 50.27 % (65 %), and sample 2 read 50.80 and
50.15 %, as under KLU. The typical correct run cut to 150 closed cycles
gave code 187 and 49.626 % on either solver at 178 and 177 CPU-s: device
evaluation takes 90 % of the analysis time (ngspice's ``rusage``), so the
solver costs nothing. The whole corrector's deck and the range bench now
keep ngspice's Sparse solver.

The same profile explains why that ``.ci/run`` took 86.6 minutes (with
scratch runs beside it for part of the time) against 44.2 for commit
b60ec50. With the pump of commit b60ec50 in the same deck the run took 139
s of analysis against 205 s, at 2.43 against 3.15 ms of device evaluation a
Newton iteration and 12 % fewer iterations: the pump has 146 devices
against 74. The forward and analog_loop benches move from Gear's rule at
reltol = 1e-4 to the correct bench's trapezoidal settings. Against the
runs of that ``.ci/run`` the 48 forward runs moved by at most 0.055 point
of converter shift and 0.006 mV of analog control, and the six analog_loop
runs by at most 0.06 point (largest at tt, −40 °C: 49.25 against 49.19 %);
the forward run at tt, 2 GHz, 35 % took 21 s of analysis against 72 s. The
swapped pump steering still fails analog_loop under the new settings (0 %
at tt, −40 and 105 °C, scratch copy).

1.51 The pump's hand-over at ss_cold, 2 GHz
-------------------------------------------

In the ``.ci/run`` of commit eeb8655 the pump_sense bench read +0.32 point
at ss_cold (limit ±0.3), where it read −0.04 with the pump and bench of
commit b60ec50, and pump_hold read 7.8 mV there. The pump of commit b60ec50
in the present bench reads +0.22 point and 0.51 mV (scratch copy), so the
ss_cold reading moved with this pump. A scratch copy of the bench with the
pump's enables and clocks saved shows why:

- cp_en fell at 32.020 ns and win at 32.123 ns. ck_p rose at 32.395 ns and
  park_p at 32.567 ns (0.17 ns), and win_p fell at 32.646 ns, 28 ps before
  ck_n rose at 32.674 ns. The n side's flip-flop took the window as still
  open, ran a 55th pulse (32.892 to 33.164 ns) against the p side's 54, and
  parked at 33.346 ns, on ck_n's next edge.
- The hand-over from ck_p to ck_n is clk_out's high time, 0.28 ns here,
  against 0.25 ns of the flip-flop's clock to output and the inverter, and
  the n flip-flop's setup, at 1.08 V and −40 °C. At the window's start
  park_p falls through the flip-flop's NMOS stack and the n side caught the
  first edge (park_n fell 0.27 ns after park_p).
- pump_hold's 7.8 mV is the n side's late hold edge: hold_n rose at
  33.519 ns, and the row's first sample, 0.5 ns before the strobe at
  33.5 ns, fell within its step. From 33.3 ns to the strobe the difference
  moved by 1 mV.

A scratch copy with both flip-flops' output PMOS at 8 µm and the hand-over
inverter twice as wide read +0.38 point and 11.2 mV at ss_cold (+0.22 tt,
+0.10 ff_hot): the delay lies in the flip-flop's own stages, not its load.
In the loop the hand-over is met or missed by tens of picoseconds with
clk_out's high time; the calibration at ss_cold of 1.48 counted six pulses
a side in its coarse windows. The hand-over is not mended in this change:
pump_sense, met at ss_cold before, is now missed there, and stays listed
with pump_hold.

1.52 make crossings stopped on benches defined twice
----------------------------------------------------

``make crossings`` gave no figure in any of its 45 runs: every
``signoff sim`` call ended on "bench 'dac_step' needs a name of its own".
The crossings configuration includes the main one and had defined the
dac_step and prescaler benches for itself, before the main configuration
took both benches for its rows. The crossings configuration now holds only
its corners. The table that run wrote was not kept.

1.53 cp_en on a half-cycle path
-------------------------------

The flow of the ``.ci/run`` of commit 1279a7e reads a worst setup slack of
−0.25 ns at the slow Liberty corner (−0.21 ns before), on a path that this
change made: the flip-flop that ends integration takes its data on
div_clk's falling edge, and cp_en, its AND with the enable, leaves on the
output port that the constraints check against the next rising edge with
0.2 ns of output delay. The clock reaches that flip-flop 0.42 ns after
div_clk, its output takes 0.28 ns, the gate and output buffer 0.25 ns, so
cp_en settles 0.95 ns after the falling edge against 0.70 ns allowed. The
pump samples cp_en on clk_out's edges, and the strobe that reads the window
comes a full logic cycle after that falling edge. sta on the same routed
netlist reads −0.20 ns from up to its capture flip-flop, as before. The
constraint is not changed here; flow_slow_setup stays listed.

1.54 Calibration from code 128 at every corner
----------------------------------------------

``make calibrate`` ran the calibrate bench from code_init 128 at tt, ss_cold
and ff_hot, 1 and 2 GHz, 35 and 65 % input on the circuits of commit
1279a7e (``doc/calibration.rst``). At 2 GHz every run froze between cycles
1102 and 1262 (0.55 to 0.63 µs) with 49.40 to 50.11 % after the freeze; at
1 GHz between cycles 1549 and 1933 (1.55 to 1.93 µs) with 49.73 to
50.09 %.

The first pass was started beside a ``.ci/run`` at nice 19, and its four
runs at tt and ss_cold, 1 GHz, were stopped by the bench's 90-minute limit
while the CI held the cores; they were run again alone, and the table was
written from the twelve runs' folders (``calibrate_table.py --from-runs``).
Six of the twelve runs (ff_hot and ss_cold at 1 GHz, 35 and 65 %, tt at
1 GHz, 35 %, and ss_cold at 2 GHz, 65 %) saw frozen early in a stretch of
64 cycles, so the end of the reading lay before the stretch's
end: ngspice ignored the stop set in the past and ran the transient to its
end, which cost time but read the right window, since the reading is
bounded by the time asked for. The bench now advances only to a later
time and reads up to the reading's end.
