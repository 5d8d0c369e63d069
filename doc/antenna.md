# Antenna check

signoff runs no antenna rules, and the specification asks for zero errors on the kit's full rules, so `ardent_sizer/checks/antenna.py` checks them on every SKY130 cell that holds a gate. It runs Magic's antenna check on our GDS with the kit's own technology file, and it holds every gate net to each of the file's `antenna` lines, stage by stage, in its own trace.

```
python -m ardent_sizer antenna sky130 build/sky130/pd_buffer.gds --cell pd_buffer --report build/sky130/antenna_pd_buffer.txt
```

`make antenna`, which `make test` runs after the build, checks pd_buffer and predistorter and writes `build/KIT/antenna_CELL.txt`. pd_network holds no gate, and its line in the target proves that from the GDS (`--no-gate` fails on a cell with a gate) and writes its report rather than skipping the cell.

## How it runs

1. The kit's Magic technology file is read for the `antenna` line and the `height` line of every stage, and for its `tiedown` types. A file without them fails.
2. Magic reads the GDS with the kit's file as it stands, extracts the cell and runs `antennacheck`. Any violation that it reports fails the check.
3. The gate nets are traced again in KLayout at each stage, from poly and licon up to metal 4. At a stage only the layers patterned so far conduct, and resistor bodies (poly under poly_rs) and the MIM dielectric carry nothing. A net that reaches diffusion (a source or drain, a tap or a diode) is tied down, as the kit's file declares with `tiedown alldiffnonfet`. Every other net must hold the gate ratio of the stage's line: the layer's perimeter times its thickness (sidewall) or its area (surface) over the net's gate area.

Every line that Magic prints must match a known form. An unknown line, a missing mark, a report cut short, anything printed after the check, a crash, a time-out or a missing GDS fails the check, and the report says why.

Step 3 is needed because Magic's own check leaves two rules out. It starts at the plane above the gates, so the poly line (50) and the licon line (3) are never applied, and it takes each contact array as one region, so it counts too few cuts. It prints its figure normalised to its largest limit (400): the printed ratio is 400 times the net's sum of area over each type's limit, so the printed limit over the printed ratio is the net's margin.

## Results

From `make antenna` on f4ad221:

| cell | nets without diffusion | worst margin |
|---|---|---|
| pd_network | no gate | |
| pd_buffer | 2 (VREF, FB) | 54.4 on poly (ratio 0.919 against 50) |
| predistorter | 1 (VREF) | 54.4 on poly (ratio 0.919 against 50) |

VREF and FB reach only the gates of M2 and M1. In the top cell FB is BIAS, which reaches the drains of M6 and M7. At poly and licon every gate net counts, because no net reaches diffusion before li, and the worst of them are the gates of M6 (0.5 um long), at 0.919 on poly.

## Tests

`tests/test_antenna.py` draws its cases at test time with `tests/cases/antenna_cases.py`, and no GDS is committed. The gate is the least nfet_01v8 (0.42 um by 0.15 um), and the hand ratio is taken from the drawn shapes on its net with the thicknesses of the kit's file.

| case | by hand | result |
|---|---|---|
| metal 1 bar run on to 0.97 of 400 | 388.0 | pass, the trace within 1 % of the hand figure |
| the same to 1.03 of 400 | 412.0 | fail, by Magic and by the trace, within 1 % |
| the same with a 1 um n+ tie under its far end | | pass, tied down at li |
| 22 um and 26 um of li on the gate strap | 70.4 and 83.1 against 75 | pass, and fail by Magic |
| 20 um of poly on the gate strap | 120.2 against 50 | fail, by the trace alone |
| 3 and 10 mcons on an li pad of the gate net | 1.8 and 5.0 against 3 | pass, and fail |

They also fail a missing GDS, a text file in place of a GDS, a cell with no gate, Magic output with each kind of damage, a technology file that Magic can't read, and a technology file without its antenna lines, tiedown types or heights, or with an unreadable line.
