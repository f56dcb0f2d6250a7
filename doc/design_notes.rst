..
   ------------------------------------------------------------------------------
   design_notes.rst   design failures met and their fixes
   ------------------------------------------------------------------------------

============
Design notes
============

1. Failures and fixes
=====================

Each failure met while building is kept here with its cause and fix.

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

1.3 Whole corrector does not correct yet
----------------------------------------

In the first whole-circuit run (correct bench, tt, 2 GHz, 35 % input) the
DAC moved the duty only from 40.3 % at code 128 to 41.7 % at code 255, and the
closed loop ended at 88.2 % without freezing. The DAC reach and the sign of the
analog loop are still to be found and mended. This is open.
