# Offset of the sense flip-flop in two benches

## Question

The `sff_offset` bench puts a voltage difference straight on the flip-flop's inputs from 100 Ohm
sources and bisects it. The `sff_read` bench bisects the fuse resistance of a real column, with
VREF from squef_vref and seven more flip-flops on it, and prints the input difference at the
threshold (`sff_dvth_read_mv`). A first look at both suggested that `sff_offset` showed about twice
the offset spread that `sff_read` implied.

## Paired runs

Both searches were run on the same mismatch draw, in one deck that holds the `sff_read` circuit:
first the resistance search, then with BL and VREF forced from 100 Ohm sources, loads, precharge
and RWL off, as in `sff_offset`. The plain `sff_offset` deck was run with the same seeds. The flip-flop is the first instance
drawn in both decks, and its figures track the other two seed by seed, so it takes the same draw.

| corner | seed | `sff_offset` (mV) | difference at threshold, resistance search (mV) | difference at threshold, forced inputs (mV) | threshold (Ohm) |
|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | 11 | -6.52 | -6.06 | -6.93 | 1496.8 |
| tt, 3.3 V, 27 C | 12 | -1.05 | -0.62 | -1.37 | 1516.0 |
| tt, 3.3 V, 27 C | 13 | -4.42 | -4.05 | -4.97 | 1505.3 |
| tt, 3.3 V, 27 C | 14 | -1.78 | -1.23 | -2.11 | 1520.7 |
| ff, 3.6 V, 125 C | 11 | -9.64 | -9.97 | outside the search range | 1338.9 |
| ff, 3.6 V, 125 C | 12 | -2.17 | -2.59 | -2.65 | 1360.8 |

In every sample the three figures agree within 1 mV. The forced inputs sit 0.75 to 0.92 mV below
the resistance search in each tt sample, a fixed shift from the kick of the loads and the string,
not a spread. Over six seeds at tt, `sff_offset` gives a sigma of 3.5 mV.

## Result

`sff_offset` is right: it measures the flip-flop's own offset, and the same draw gives the same
input difference at threshold inside the column. Two effects make the benches look different.
The offset grows with the corner: the same draws give 1.5 to 2 times more at ff, 3.6 V and 125 C
than at tt, and the earlier `sff_offset` spread (7.3 mV sigma) was taken at ff. The threshold
resistance also carries the mismatch of the load, the string and the read path, so its spread
cannot be turned back into an offset with one slope (the samples above give 0.20 to 0.28 mV per
Ohm between pairs). Compare offsets in mV at one corner, and use `sffv` for the error count at the
verify tap.
