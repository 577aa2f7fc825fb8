.. Written by benches/records.py from the model tables of build/model/tt, build/model/slow, build/model/fast.

.. table:: Two-tone and multitone records of the behavioural model at 5.8 GHz, from the transistor tables of the extracted pa_core, make model on commit 59d4f34

   ======  =======  ========  =================  =================  ================================  =============  ==============  ===============
   Corner  VDD (V)  Temp (C)  Output P1dB (dBm)  IM3 at 6 dB (dBc)  Average Pout at EVM -25 dB (dBm)  Back-off (dB)  Adjacent (dBc)  Sweep top (dBm)
   ======  =======  ========  =================  =================  ================================  =============  ==============  ===============
   tt      1.9      27        17.20              -31.6              12.12                             5.08           -32.8           15.21
   slow    1.8      85        15.86              -29.4              10.39                             5.47           -32.5           13.45
   fast    2.0      -20       17.29              -34.7              12.54                             4.76           -33.3           16.21
   ======  =======  ========  =================  =================  ================================  =============  ==============  ===============

IM3 is taken with two equal tones whose total output power is 6 dB under the single-tone P1dB. The
multitone record has 52 tones of 64-QAM at 312.5 kHz spacing over 50 symbols (seed 1, 512 points a
symbol, 9.44 dB peak to average). EVM is the rms error over the rms reference on the 52 tones, after
one complex gain fitted by least squares over every symbol, and -25 dB is the limit of the 54 Mbit/s
rate of 802.11a. The adjacent power is that of the tones 20 MHz away, the worse side, against the 52
tones. The sweep top is the highest average output power whose envelope peak stays inside the table,
so a crossing above it is not reached.
