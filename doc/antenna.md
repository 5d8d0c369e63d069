# Antenna check

signoff runs no antenna rules, and the specification asks for zero errors on the kit's full rules, so `ardent_sizer/checks/antenna.py` checks them on every SKY130 cell that holds a gate. It runs Magic on our GDS with the kit's own technology file and holds every gate net to the kit's `antenna` lines.

```
python -m ardent_sizer antenna sky130 build/sky130/pd_buffer.gds --cell pd_buffer --report build/sky130/antenna_pd_buffer.txt
```

`make antenna`, which `make test` runs after the build, checks pd_buffer and predistorter and writes `build/KIT/antenna_CELL.txt`. pd_network holds no gate, and its line in the target proves that from the GDS (`--no-gate` fails on a cell with a gate) rather than skipping the cell.

## How it runs

1. The kit's Magic technology file is read for its `antenna` lines and its `tiedown` types in the extract section, and for the plane of every type. A file without them fails.
2. Magic reads the GDS with the kit's file as it stands, extracts the cell and runs `antennacheck`. Any violation it reports fails the check.
3. Magic runs again with every antenna limit of the file divided by 10^6, written into the work folder at run time. It then reports the ratio of every gate net on every plane where the net has antenna area.
4. Each reported gate is found on the GDS with KLayout, and its net is traced through poly, licon, li, metal 1 to metal 4 and their vias. A net that reaches diffusion (a source or drain, a tap or a diode) is tied down, as the kit's file declares with `tiedown alldiffnonfet`. Every other net must hold the gate ratio of the kit's line for that plane.

Every line that Magic prints must match a known form. An unknown line, a missing begin or end mark, a report cut short, a crash, a time-out or a missing GDS fails the check, and the report says why.

Step 4 is needed because Magic does not apply the kit's own line on every plane. In the figures run it printed and applied the metal line's limit (400) on li and on the contact planes, and the kit's li line is 75. A gate with 10 um of li on it has a li ratio near 174, which Magic's own run passes and the kit's li line fails.

## Results

From `make antenna` on d76ac67:

| cell | gate nets checked | tied down | worst margin |
|---|---|---|---|
| pd_network | no gate | | |
| pd_buffer | 2 (VREF, FB) | 6 | 1.05 on li contacts (ratio 2.866 against 3) |
| predistorter | 1 (VREF) | 7 | 1.05 on li contacts (ratio 2.866 against 3) |

VREF and FB reach only the gates of M2 and M1, so they are the nets the rules bind. In the top cell FB is BIAS, which reaches the drains of M6 and M7. The margin on VREF's contacts is thin. An antenna diode on VREF would tie it down, and it would have to be drawn in the schematic as well.

## Tests

`tests/test_antenna.py` draws its cases at test time with `tests/cases/antenna_cases.py`, and no GDS is committed. The gate is the least nfet_01v8 (0.42 um by 0.15 um) and its metal 1 bar is run on as one rectangle, so the metal 1 ratio by hand is the rectangle's perimeter times the thickness of metal 1 in the kit's file (0.36 um) over the gate area.

| case | by hand | Magic | result |
|---|---|---|---|
| wire at 0.97 of the limit | 388.0 | 388.5 | pass |
| wire at 1.03 of the limit | 412.0 | 412.5 | fail, by Magic and by the kit's line |
| the same wire with a 1 um n+ tie under its far end | | | pass, tied down |
| 10 um of li on the gate strap | | li near 174 | fail, by the kit's line alone |

The tests also hold the ratio of the two wire cases to the hand figure within 1 %, and fail a missing GDS, a text file in place of a GDS, a cell with no gate, Magic output with each kind of damage (no end mark, an unknown line before or inside the check, a report cut short, a garbled number, no finish line, no scale), and a technology file without its antenna lines, without its tiedown types or with an unreadable line.
