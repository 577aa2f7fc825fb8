* package of the amplifier, included by every bench
* lground is eight 0.4 nH downbonds in parallel; the kit's bond-pad model is empty, so the pads are stated
.param lbond=0.5n cpad=60f lsupply=1n lground=50p

.subckt package RFIN_PIN RFIN RFOUT RFOUT_PIN SUPPLY VDD BIASRAIL VBIAS CHIPGND
Lbondin RFIN_PIN RFIN {lbond}
Cpadin RFIN CHIPGND {cpad}
Lbondout RFOUT RFOUT_PIN {lbond}
Cpadout RFOUT CHIPGND {cpad}
Lsupply SUPPLY VDD {lsupply}
Lbiasrail BIASRAIL VBIAS {lsupply}
Lground CHIPGND 0 {lground}
.ends
