Corners and crossings
=====================

Every row of the specification is judged at three corners of process, passives, supply and
temperature. The stress rows move slow and fast to 85 C, and the start-up row runs both ends of the
temperature range.

======  ========  ========  =====  =====  =========
Corner  Process   Passives  VDD    VBIAS  Temp
======  ========  ========  =====  =====  =========
tt      tt        typical   1.9 V  1.2 V  27 C
slow    ss        wcs       1.8 V  1.08 V 85 C
fast    ff        bcs       2.0 V  1.32 V -20 C
======  ========  ========  =====  =====  =========

The bias mirror gets 30 fixed-seed mismatch samples of quiescent power at tt (row pq_mismatch).

Crossings
---------

The specification's ranges also allow four crossings of these corners, which CI does not run:
slow at -20 C, fast at 85 C with a 1.8 V stack supply, and each process corner with the opposite
passives. ``make crossings`` runs the sparam, function, idle and pout benches at each of them through
``benches/crossings.toml``, which adds the two passive crossings to the corners of
``signoff/saupa.toml``, and writes the table below.

.. crossings begin

.. crossings end
