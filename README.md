# ardent-sizer

ardent-sizer sizes, draws and signs off the diode predistorter of "A Study on a Predistorter Using CMOS Process Technology" (section 2) for a 2.4 GHz transmit path. A p+/n-well diode is fed from the bias node through Rb, and two DC-block capacitors Cb place it as a shunt element between 50 ohm ports. As the drive rises the diode rectifies, its anode falls and the network loses less, so the gain expands ahead of the power amplifier.

From a design specification (`spec/KIT.toml`: the target expansion and the drawable steps of the network) the network sizer picks the anode count, the Rb segment count and the Cb unit count by the paper's model over the three locked corners, confirms its pick in one ngspice .tran and writes `build/KIT/sizes.json`. The op-amp sizer then sizes the bias buffer pd_buffer for that network from gm/ID tables that the tool sweeps in ngspice (`ardent-sizer gmid KIT`, run by `make tables`) and adds it to `sizes.json`. The tool writes the xschem schematics and symbols of pd_network, pd_buffer and the top cell predistorter, netlists them with xschem, and draws the layout of all three cells and the LEF of predistorter with its own klayout.db primitives into `build/KIT/`. The buffer and its sizer are described in "pd_buffer on SKY130", and the drawn block and its sign-off in "predistorter on SKY130". The model and the sizer are described in "The paper's model and the network sizer". The benches in `benches/` are plain ngspice decks. They and the Cb and Cdec sizes hold at 2.4 GHz alone, so a specification with another `frequency_ghz` is refused.

## Set-up on a fresh machine

```
make            # builds the SKY130 block from spec/sky130.toml and runs signoff on it
make test       # builds, runs the tests and signoff, and prints signoff/pending
```

`make guard_ring`, which `make test` runs after the build, fails unless a closed p+ ring encloses every MOS gate of pd_buffer and predistorter ("Guard ring check"). `make antenna`, run by `make test` as well, holds both cells to the kit's antenna rules with Magic ("Antenna check").

`make ripple`, outside CI, holds the ripple sidebands that the sizer predicts for 10 mV on VDDA against a .tran of the extracted top cell at tt and ss_hot ("Supply ripple on SKY130"). `make variants`, outside CI, signs off the default specification and each variant in `tests/cases/variants/` in a copy of its own and prints which faults each run caught ("Network faults on variant specifications").

`make` runs `ardent-sizer gmid sky130`, `ardent-sizer size sky130` and `ardent-sizer build sky130` before signoff, and `make test` also sweeps the SG13G2 tables. Both make a virtual environment in `.venv` with the Python packages the project imports (klayout, numpy, scipy, pytest) on first use. `.ci/run` also installs the Debian packages it needs and prints the time of every stage.

## Tools the project needs

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's rows over corners |
| ngspice | every simulation |
| xschem | schematics and their netlists |
| KLayout (Python module `klayout`) | layout |
| Magic, netgen | extraction and LVS, run by signoff |
| process kits under `$PDK_ROOT` | sky130A, with its models, decks and xschem symbols; ihp-sg13g2 for its dpantenna card, its hv MOS models and psp103.osdi |

signoff runs every bench through `python3 -m ardent_sizer bench DECK FIGURE...`, which takes the corner header and the extracted netlist that signoff hands it, places every sky130_fd_pr__diode_pd2nw_05v5 with rs_int = 0 (design review, row B1), appends with `--load` any other cell that the deck needs (the loop bench's pd_network, because signoff hands a command bench one cell), runs the plain deck from `benches/` in ngspice with one thread, and fails a run whose DC solution fell back to ngspice's transient operating point. The project's own runs go through the same runner (`ardent_sizer/spice.py`).

The model's figures for one network are printed by

```
.venv/bin/python -m ardent_sizer predict sky130 --anode-um 10 --rb-ohm 4000 --cb-pf 11.1 --bias-v 1.5 --corner ss_hot
```

Only the last line `SIGNOFF PASS` of `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row, cell, bench and fault not yet built or met.

## Layout of the repository

| path | contents |
|---|---|
| `ardent_sizer/` | the Python package: specification, kit facts and diode cards, the paper's model, the sizer, schematic, layout |
| `spec/` | design specifications, one per kit |
| `benches/` | plain ngspice benches that signoff runs through `ardent-sizer bench` |
| `signoff/` | signoff configurations, the locked limits and the pending list |
| `studies/` | runs outside CI, each with its note in `doc/` |
| `tests/` | pytest tests, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design notes and the table of the design review |

The locked files under `signoff/` are copies of the specification, refreshed with `rsync -rl --exclude pending ../shared/lock/ .` and never edited here.
