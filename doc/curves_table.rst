Written by ``benches/curves.py`` from the ``signoff sim`` runs in ``build/curves/tt``, ``build/curves/slow``, ``build/curves/fast`` (``make curves``).

The low-drive gain is that of the first step of the drive, -4 dBm of available power.

.. table:: Output P1dB at 5.8 GHz (extracted pa_core, signoff sim pout)

   ======  =======  ===============  ==========  ================  ===================  =================  ==============
   Corner  VDD (V)  Temperature (C)  P1dB (dBm)  Input P1dB (dBm)  Low-drive gain (dB)  Gain at P1dB (dB)  DE at P1dB (%)
   ======  =======  ===============  ==========  ================  ===================  =================  ==============
   tt      1.9      27               17.27       8.22              10.04                9.04               27.05
   slow    1.8      85               15.57       8.07              8.50                 7.50               22.47
   fast    2.0      -20              17.83       7.78              11.05                10.05              28.42
   ======  =======  ===============  ==========  ================  ===================  =================  ==============
