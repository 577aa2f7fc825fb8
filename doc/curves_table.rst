Written by ``benches/curves.py`` from the ``signoff sim`` runs in ``build/curves/tt``, ``build/curves/slow``, ``build/curves/fast`` (``make curves``).

The low-drive gain is that of the first step of the drive, -4 dBm of available power.

.. table:: Output P1dB at 5.8 GHz (extracted pa_core, signoff sim pout)

   ======  =======  ===============  ==========  ================  ===================  =================  ==============
   Corner  VDD (V)  Temperature (C)  P1dB (dBm)  Input P1dB (dBm)  Low-drive gain (dB)  Gain at P1dB (dB)  DE at P1dB (%)
   ======  =======  ===============  ==========  ================  ===================  =================  ==============
   tt      1.9      27               17.30       8.18              10.12                9.12               27.24
   slow    1.8      85               15.59       8.03              8.56                 7.56               22.60
   fast    2.0      -20              17.86       7.70              11.15                10.15              28.66
   ======  =======  ===============  ==========  ================  ===================  =================  ==============
