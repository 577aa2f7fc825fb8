Written by ``benches/curves.py`` from the ``signoff sim`` runs in ``build/curves/tt``, ``build/curves/slow``, ``build/curves/fast`` (``make curves``).

The low-drive gain is that of the first step of the drive, -4 dBm of available power.

.. table:: Output P1dB at 5.8 GHz (extracted pa_core, signoff sim pout)

   ======  =======  ===============  ==========  ================  ===================  =================  ==============
   Corner  VDD (V)  Temperature (C)  P1dB (dBm)  Input P1dB (dBm)  Low-drive gain (dB)  Gain at P1dB (dB)  DE at P1dB (%)
   ======  =======  ===============  ==========  ================  ===================  =================  ==============
   tt      1.9      27               17.17       8.12              10.05                9.05               26.80
   slow    1.8      85               15.82       8.86              7.96                 6.96               23.24
   fast    2.0      -20              17.26       6.54              11.72                10.72              26.56
   ======  =======  ===============  ==========  ================  ===================  =================  ==============
