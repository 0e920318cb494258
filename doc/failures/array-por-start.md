# Power-on detector at VDD ramp

## Failure

The detector compares VDDC on a long sense NMOS against a weak PMOS load whose gates sit on VDDC.
With VDDC at 0 V, PGMOK rose to between 2.5 V and 3.3 V while VDD ramped over 1 us and to 1.3 V
during a 10 us ramp. Below the PMOS threshold the load is off, so its drain stays near 0 V and the
output inverters, powered from the rising VDD, drive PGMOK high.

Two earlier versions of the load also broke the simulation. A hysteresis leg made of twenty series
PMOS made the operating point fail with NaN at sf, 3.6 V and -40 C, and a load of ten series PMOS made
the VDD-ramp transient stop on "timestep too small" at four of twelve conditions.

## Fix

A 6 um by 6 um MIM capacitor ties the sense node to VDD, so PGMOK now stays below 20 mV during 1 us
and 100 us ramps at every corner (por_ramp bench). The hysteresis leg is a second sense NMOS switched
in once PGMOK is high, and the load is five series PMOS of 10 um length. That load carries 0.21 uA in
standby at ff, 3.6 V and 125 C. Keep the load stack at five devices or fewer.
