# WWL falls faster than it rises

## Failure

The schematic's reason for the WWL final stage says that both WWL edges are slow and that the fall
is slower still. The row driver's own bench (`signoff run signoff/squef_rowdrv.toml`, drawn driver
with its extraction, eight program gates and the word-line wire estimate) gives the opposite at
every corner at 3.6 V.

| corner | rise, 10 % to 90 % | fall, 90 % to 10 % |
|---|---|---|
| ff, -40 C | 15.3 ns | 13.2 ns |
| ss, 125 C | 29.0 ns | 20.1 ns |

## Cause

The 1 um NMOS pull-down (XM4) drives more current than the 2 um PMOS pull-up (XM3), because a
thick-oxide NMOS carries more than twice the current of a PMOS of the same width.

## State

Both edges are slower than the 10 ns that drove 84 to 90 uA into unselected fuses, so the own rows
wwl_rise and wwl_fall (at least 10 ns) are met. The program bench of the whole macro already runs
this schematic, so its unselected-fuse figures include these edges. The reason text in the schematic
is left as it is, since only a layout need changes that file here, and should be corrected with the
next change to the row driver.
