Written by ``benches/curves.py`` from the ``signoff sim`` runs in ``build/curves/tt``, ``build/curves/slow``, ``build/curves/fast`` (``make curves``).

The low-drive gain is that of the first step of the drive, -4 dBm of available power.

.. table:: Output P1dB at 5.8 GHz (extracted pa_core, signoff sim pout)

   ======  =======  ===============  ==========  ================  ===================  =================  ==============
   Corner  VDD (V)  Temperature (C)  P1dB (dBm)  Input P1dB (dBm)  Low-drive gain (dB)  Gain at P1dB (dB)  DE at P1dB (%)
   ======  =======  ===============  ==========  ================  ===================  =================  ==============
   tt      1.9      27               17.20       8.20              10.00                9.00               26.90
   slow    1.8      85               15.87       8.96              7.91                 6.91               23.35
   fast    2.0      -20              17.28       6.60              11.68                10.68              26.66
   ======  =======  ===============  ==========  ================  ===================  =================  ==============
