# Guard ring check

The MOS devices of pd_buffer are placed inside a closed p+ substrate ring on VSS, which is a band of tap under psdm, contacted through licon, li and mcon up to a closed metal 1 band. DRC cannot prove that the ring is there. A gap one grid step wider than difftap.3 in the tap, or than m1.2 in the metal, passes the kit's deck, and no rule asks for a ring at all. `ardent_sizer/checks/guard_ring.py` therefore reads the GDS and fails unless a closed ring encloses every gate of the cell.

```
python -m ardent_sizer guard-ring sky130 build/sky130/pd_buffer.gds --cell pd_buffer --report build/sky130/guard_ring_pd_buffer.txt
```

`make guard_ring` runs it on pd_buffer and on predistorter and writes `build/KIT/guard_ring_CELL.txt`. `make test` runs it after the build, and the fault guard_ring_removed, which draws pd_buffer without its ring, must fail it.

## What the check reads

The named cell is read flat, with every instance below it. Layers are taken from the kit's layer table by name (tap, psdm, poly, diff, licon, m1), so no layer number is written in the check.

- A device is a MOS gate, one merged polygon of poly over diff. Tap is a layer of its own and is never read as diff.
- A ring is a merged polygon of tap under psdm that has a hole. Each hole is a candidate of its own.
- A ring counts only if it carries licon, if the m1 over it (m1 under the ring's own polygon) also closes in a loop around the same hole, and if that m1 is on the net labelled VSS. The net is traced through metal 1 to metal 4 and their vias, with a via3 on capm taken as the MIM's top plate, not as a contact to the metal 3 under it.
- A gate is enclosed when it lies wholly inside the hole of a counted ring and touches no counted ring. Its distance is the least Euclidean distance from its edges to the hole's edges.

li and mcon are not read. The ring's connection through them is left to DRC and LVS.

## Results

On a pass, the command prints one line of the form `guard ring: pd_buffer: N gates inside R closed rings, least distance D um` and exits 0. The report holds the same figures:

| figure | meaning |
|---|---|
| closed rings | rings that count |
| MOS gates | gates found in the cell |
| gates enclosed | gates inside a counted ring |
| least distance | least distance from a gate to the inner edge of its ring |

Every fault raises a one-line error that names the cell, and the command exits 2. The report is then written with the reason, so a pass from an earlier run never stays behind. A fault on a gate names the first offending gate by the centre of its bounding box, with the gates taken from left to right and then from bottom to top.

| fault | message contains |
|---|---|
| the GDS is missing | no GDS at |
| the file does not open with a GDSII header record | is not a GDS stream |
| KLayout cannot read the stream, for example a truncated one | cannot read |
| the cell is not in the GDS | holds no cell |
| the cell holds no gate, so there is nothing to prove | no MOS gate |
| no tap under psdm closes around a hole | no closed p+ ring |
| a ring carries no licon | carries no licon |
| the m1 over a ring is open | does not close |
| the m1 over a ring is on no labelled net, or on another net than VSS | is on net |
| a gate overlaps a counted ring | crosses the ring |
| a gate shares an edge or a corner with a counted ring | touches the ring |
| a gate lies outside every counted ring | lies outside every closed ring |

## Tests

`tests/test_guard_ring.py` holds the check. Its cases are drawn at test time by `tests/cases/guard_ring_cases.py` with the kit's layers and rules, and no GDS is committed.

- A closed ring around two least nfet_01v8 gates passes, and the least distance matches the gaps of the drawn coordinates.
- Two gates at unequal distances give the nearer one, with the nearer gate drawn first or second.
- A p+ tooth on the inner edge gives the Euclidean distance to its corner.
- The same ring placed rotated in a top cell gives the same figures.
- A tap gap of difftap.3 and one grid step fails, and so do an m1 gap of m1.2 and one grid step over a closed tap, and a ring without licon.
- A gate one grid step past the outer edge, one on the inner edge and one a grid step over it each fail and are named.
- A missing GDS, a text file, a truncated GDS, a cell that is not in the GDS and a ring without a gate each fail.
- A ring with no label on its m1, and one labelled VDDA, each fail. `tests/test_layout_buffer.py` also cuts the vias that tie the drawn pd_buffer's ring to its VSS track, which must fail.
- The command prints its line and exits 0 or 2, a run with the kit `nokit` leaves no report, and `make guard_ring` fails without the GDS files and passes on drawn ones.
- The kit's KLayout deck (front and back end) finds nothing in the closed ring and in both gap cases, and with each gap one grid step under its rule it reports exactly that rule. Both gaps are therefore legal to DRC.
