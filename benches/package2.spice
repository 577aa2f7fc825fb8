* package of the two-stage amplifier, included by its benches
* lground is eight 0.4 nH downbonds in parallel under the main stage, ldriverground eight under the driver
* rsubstrate estimates the substrate between the two cores' tie rings, and a value near zero joins the grounds
.param lbond=0.5n cpad=60f lsupply=1n lground=50p
.param ldriversupply=1n ldriverground=0.05n rsubstrate=20

.subckt package2 RFIN_PIN RFIN RFOUT RFOUT_PIN SUPPLY VDD DRIVERSUPPLY VDDD BIASRAIL VBIAS CHIPGND DRIVERGND
Lbondin RFIN_PIN RFIN {lbond}
Cpadin RFIN DRIVERGND {cpad}
Lbondout RFOUT RFOUT_PIN {lbond}
Cpadout RFOUT CHIPGND {cpad}
Lsupply SUPPLY VDD {lsupply}
Ldriversupply DRIVERSUPPLY VDDD {ldriversupply}
Lbiasrail BIASRAIL VBIAS {lsupply}
Lground CHIPGND 0 {lground}
Ldriverground DRIVERGND 0 {ldriverground}
Rsubstrate CHIPGND DRIVERGND {rsubstrate}
.ends
