# Edge currents in unselected fuses

## Failure

Each unselected fuse must carry less than 100 uA while a cell is programmed. The settled current in
the prog_loop bench is in the nA range, but the edges were not. With strong SL drivers, the unselected
cells of the selected column drew 0.4 to 0.7 mA for about a nanosecond whenever SL switched, because
each cell node is charged through its fuse. After the SL pull-up was slowed, the pull-down turned on
while the pull-up was still conducting and drew a 14 to 25 mA crowbar from VPGM. A released column
that was switched hard, and WWL edges of 3 to 4 ns, then drove 100 to 180 uA through the fuse of a
cell in the selected row, through the gate-drain capacitance of its program NMOS.

## Fix

The SL pull-up gate is driven by 0.5 um and 0.3 um devices, so SL takes 9 to 15 ns to rise and
falls about as slowly. A PMOS gated by SL itself sits in the pull-down gate's NOR, so the pull-down turns on only after SL
has fallen, which removes the crowbar. The SLREL pull-down of that NOR is 0.3 um, and the WWL final
stage was halved to 8 um and 4 um, so WWL reaches 90 % of VDD 9.7 ns after the shifter input at
ss, 3.6 V and 125 C. The
largest edge current in any unselected fuse is now 75 uA (ff, 3.6 V, -40 C), and 56 uA and 35 uA at
ss and 3.6 V at -40 C and 125 C.

## Slower edges

The design then aimed at 50 uA in every corner, against the 84 to 90 uA that the program bench gave
at ss, ff and fs. Three more causes were met on the way.

- WWL rose in 5 ns at ff and -40 C, so its final PMOS was halved to 2 um, which gives about 12 ns
  there and 40 ns at ss and 125 C.
- Slowing the SL pull-up gate too far (a 0.3 um device) made matters worse in the cold corners
  (91 uA at ff and -40 C). SL was then still up when WWL fell one clock after SLEN, so the loop
  current stopped at once and SL jumped from 3.0 V to VPGM in about 1.5 ns. The gate device is
  0.4 um, and the WWL pull-down was halved to 1 um, so the selected cell turns off gradually.
- The header gate was pulled down by a 1 um NMOS, and VPGM stepping up coupled into the released
  SLs. That device is now 0.5 um by 1 um.

The program bench at 3.6 V now gives the figures below (largest current in any unselected fuse while
WWL is up and for 50 ns after it falls).

| corner | -40 C | 125 C |
|---|---|---|
| ss | 29.7 uA | 28.4 uA |
| ff | 36.8 uA | 27.0 uA |
| fs | 31.6 uA | 28.6 uA |

## Note for the program bench

If you take the unselected fuse current as a maximum over the whole transient, the WWL and SL edges
set it, not the program current. Report the settled value during the pulse and the edge peak
separately.
