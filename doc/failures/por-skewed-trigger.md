# Power-on detector's skewed trigger during the VDD ramp

## Failure

A detector whose Schmitt trigger had 2 um input PMOS and 0.3 um by 10 um input NMOS, so that it
tripped when S fell only 0.6 to 1.0 V under VDD, let PGMOK rise while VDD ramped with VDDC at 0 V.
In the por_ramp bench PGMOK reached 0.5 to 0.75 V during the 100 us ramp at every corner and
temperature, and the full VDD during the 1 us ramp at ff and sf, 125 C, and at tt, 125 C and 3.6 V.

## Cause

Below the load's threshold S follows VDD only through its start-up capacitor, at about 0.83 of VDD.
At VDD near 0.7 V the wide input PMOS, with 0.1 V of gate drive, leaked more than the long input
NMOS carried, so A rose and the output inverters drove PGMOK to VDD.

## Fix

The trigger keeps its former minimum, symmetric input devices, and PGMOK stays under 20 mV in every
por_ramp run. With that trigger the release rises by 60 to 78 mV from 2.7 to 3.6 V, against 27 to
53 mV with the skewed one.
