import argparse
import json
import os
import sys
import time
from dataclasses import asdict
from pathlib import Path

from ardent_sizer.errors import SizerError


def _kit_and_spec(arguments):
    from ardent_sizer.kits import get_kit
    from ardent_sizer.spec import load_spec

    kit = get_kit(arguments.kit)
    spec = load_spec(arguments.spec or f"spec/{arguments.kit}.toml")
    if spec.kit != kit.name:
        raise SizerError(f"{spec.path}: names kit '{spec.kit}', not '{kit.name}'")
    return kit, spec, Path(arguments.out or f"build/{kit.name}")


def size(arguments):
    from ardent_sizer import sizing

    kit, spec, folder = _kit_and_spec(arguments)
    chosen = sizing.size(spec, kit, folder)
    predicted = chosen["predicted"]
    confirmed = chosen["confirmed"]
    print(f"sized pd_network for {kit.name}: {chosen['anode_count']} anodes of {chosen['anode_um']:g} um, "
          f"Rb {chosen['rb_segments']} x {chosen['rb_segment_ohm']:g} ohm, "
          f"Cb {chosen['cb_units']} x {chosen['cb_unit_pf']:g} pF")
    print(f"predicted: loss {predicted['loss_db']:.3f} dB at {predicted['loss_point']}, expansion "
          f"{predicted['expansion_db']:.3f} dB and phase deviation {predicted['phase_dev_deg']:+.3f} deg "
          f"at {predicted['expansion_point']}")
    print(f"ngspice .tran at {confirmed['point']}: expansion {confirmed['expansion_db']:.3f} dB, "
          f"phase deviation {confirmed['phase_dev_deg']:+.3f} deg")
    print(f"diode current {predicted['diode_drive']} {predicted['diode_ma']:.3f} mA at {predicted['diode_point']}, "
          f"under the buffer's ceiling of {predicted['diode_ceiling_ma']:.3f} mA at {predicted['diode_ceiling_point']}")
    buffer = chosen["buffer"]
    devices = buffer["devices"]
    print(f"sized pd_buffer: pair {devices['M1']['fingers']} x {devices['M1']['finger_um']:g}/{devices['M1']['length_um']:g} um, "
          f"mirror {devices['M3']['fingers']} x {devices['M3']['finger_um']:g}/{devices['M3']['length_um']:g} um, "
          f"output {devices['M6']['fingers']} x {devices['M6']['finger_um']:g}/{devices['M6']['length_um']:g} um, "
          f"Cc {buffer['capacitors']['CC']['units']} units")
    for point, figures in buffer["predicted"].items():
        print(f"predicted at {point}: DC loop gain {figures['dc_gain_db']:.1f} dB, phase margin "
              f"{figures['phase_margin_deg']:.1f} deg, {figures['supply_ma']:.3f} mA")
    print_ripple(chosen["ripple"])
    print(f"wrote {folder / 'sizes.json'}")


def print_ripple(record):
    from ardent_sizer import ripple
    from ardent_sizer.report import print_table

    title, header, rows, worst = ripple.summary(record)
    print_table(title, header, rows)
    for line in worst:
        print(line)


def ripple(arguments):
    from ardent_sizer import ripple as sidebands
    from ardent_sizer.report import print_table

    kit, spec, folder = _kit_and_spec(arguments)
    path = folder / "sizes.json"
    try:
        record = json.loads(path.read_text())["ripple"]
    except OSError:
        raise SizerError(f"missing {path}; run 'ardent-sizer size {kit.name}' first") from None
    except json.JSONDecodeError as error:
        raise SizerError(f"{path}: not valid JSON ({error.msg}, line {error.lineno})") from None
    except (KeyError, TypeError):
        raise SizerError(f"{path}: no ripple prediction; run 'ardent-sizer size {kit.name}' again") from None
    print_ripple(record)
    if not arguments.check:
        return

    from ardent_sizer import sizing
    limits = sizing.load_limits(f"signoff/predistorter_{kit.name}.limits.toml", "signoff/imd3_study.toml")
    points = []
    for text in arguments.points.split():
        corner, _, vref = text.partition(":")
        try:
            points.append((corner, float(vref)))
        except ValueError:
            raise SizerError(f"--points: '{text}' is not CORNER:VREF") from None
    if not points:
        raise SizerError("--points names no point")
    started = time.monotonic()
    rows, held = sidebands.check(kit, limits.corners, record, arguments.check, folder / "ripple", points,
                                 sizing.point_name, jobs=arguments.jobs)
    table = []
    for row in rows:
        predicted, found = row["predicted"], row["found"]
        table.append([row["point"], row["drive"], f"{predicted['psrr_db']:.2f}", f"{found['psrr_db']:.2f}",
                      f"{predicted['db_per_v']:+.3f}", f"{found['db_per_v']:+.3f}",
                      f"{predicted['sideband_dbc']:.2f}", f"{found['upper_dbc']:.2f}", f"{found['lower_dbc']:.2f}",
                      f"{row['difference_db']:+.2f}", "yes" if row["agrees"] else "no", f"{row['seconds']:.0f}"])
    print_table(f"Prediction against ngspice .tran of {arguments.check}, {record['ripple_v'] * 1e3:g} mV at 1 MHz",
                ["point", "drive", "PSRR dB", "run", "dB/V", "run", "sideband dBc", "run upper", "run lower",
                 "difference dB", "agrees", "s"], table)
    print(f"ripple check took {time.monotonic() - started:.0f} s")
    if not held:
        raise SizerError(f"at -20 dBm the simulated sideband differs from the prediction by more than "
                         f"{sidebands.AGREEMENT_DB:g} dB, or its slope against BIAS has the other sign")
    print(f"ripple check: every -20 dBm run agrees with the prediction within {sidebands.AGREEMENT_DB:g} dB")


def build(arguments):
    from ardent_sizer import buffer, network, schematic, sizing

    kit, spec, folder = _kit_and_spec(arguments)
    folder.mkdir(parents=True, exist_ok=True)
    drawings = folder / "xschem"

    def netlisted(cells, symbols, subcircuits=()):
        sch, _ = schematic.write_schematic(cells, symbols, drawings)
        return schematic.netlist(sch, kit, folder / f"{cells.name}.spice", subcircuits)

    def kit_symbols(cells):
        return {instance.symbol: kit.xschem_lib / instance.symbol for instance in cells.instances}

    # SIZES
    sizes_path = folder / "sizes.json"
    sizes = sizing.load_sizes(sizes_path, spec)
    plan = network.drawn(spec, sizes, kit)
    (folder / "drawn.json").write_text(json.dumps(asdict(plan), indent=2) + "\n")

    # NETWORK SCHEMATIC AND NETLIST
    cells = network.schematic(plan, kit)
    netlisted(cells, kit_symbols(cells))

    # NETWORK LAYOUT
    from ardent_sizer.layout import pd_network
    pd_network.build(plan, kit, folder / "pd_network.gds")
    print(f"built pd_network for {kit.name} in {folder}: {plan.anode_count} anodes of {plan.anode_um:g} um, "
          f"Rb {plan.rb_segments} segments of {plan.rb_width_um:g} x {plan.rb_length_um:g} um, "
          f"Cb {plan.cb_units} units of {plan.cb_side_um:g} um")

    # BUFFER AND TOP CELL SCHEMATICS
    record = json.loads(sizes_path.read_text()).get("buffer")
    if record is None:
        raise SizerError(f"{sizes_path} has no 'buffer' table, so pd_buffer and predistorter are not built")
    buffer_plan = buffer.plan_from(record)
    cells = buffer.schematic(buffer_plan, kit)
    netlisted(cells, kit_symbols(cells))
    top = buffer.top_schematic()
    netlisted(top, {instance.symbol: drawings / instance.symbol for instance in top.instances},
              subcircuits=("pd_network", "pd_buffer"))
    print(f"built the schematics of pd_buffer and predistorter for {kit.name} in {folder}")

    # BUFFER AND TOP CELL LAYOUTS
    from ardent_sizer.layout import lef, pd_buffer, predistorter
    currents = buffer.largest_currents(record)
    drawn = pd_buffer.build(buffer_plan, kit, currents, folder / "pd_buffer.gds")
    print(f"built pd_buffer for {kit.name} in {folder}: {drawn['units']} units in {drawn['n_rows']} n rows and "
          f"{drawn['p_rows']} p rows, {drawn['tracks']} tracks, {drawn['risers']} risers, "
          f"{drawn['width_um']:g} x {drawn['height_um']:g} um")
    drawn = predistorter.build(plan, buffer_plan, kit, currents, folder / "predistorter.gds")
    directions = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}
    ports = [name for name, _ in buffer.TOP_PORTS]
    lef.write_lef(drawn["gds"], "predistorter", ports, folder / "predistorter.lef", kit,
                  directions={name: directions[kind] for name, kind in buffer.TOP_PORTS})
    print(f"built predistorter for {kit.name} in {folder}: {drawn['width_um']:g} x {drawn['height_um']:g} um, "
          f"LEF with pins {' '.join(ports)}")


def gmid(arguments):
    from ardent_sizer import gmid as tables
    from ardent_sizer.kits import get_kit

    kit = get_kit(arguments.kit)
    folder = Path(arguments.out or f"build/{kit.name}")
    index = tables.build(kit, folder, arguments.jobs)
    print(f"wrote {index}")


def signoff_environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SizerError(f"{missing[0]} is not set; signoff sets it for a command bench")
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    if not seed.isdigit():
        raise SizerError(f"SIGNOFF_SEED = '{seed}' is not a whole number")
    return [os.environ[name] for name in names] + [int(seed)]


def bench(arguments):
    from ardent_sizer import anode_balance, spice

    header, netlist, folder, seed = signoff_environment()
    values = spice.run_bench(arguments.deck, header, netlist, folder, arguments.figures,
                             timeout_s=arguments.timeout_s, seed=seed, loads=arguments.load)

    # CURRENT LAW AT THE ANODE
    if arguments.anode_balance:
        check = Path(folder) / "anode_balance"
        currents = anode_balance.measure(header, Path(folder) / "netlist.spice", check)
        diode = currents["diode_current"]
        for key, where in (("fed_current", "reaching the anode"), ("rb_current", "in Rb")):
            if key in currents and not anode_balance.holds(currents[key], diode):
                raise SizerError(f"the current law at the anode fails: {currents[key]:.6g} A {where}, {diode:.6g} A "
                                 f"in the diodes ({100 * anode_balance.imbalance(currents[key], diode):.2f} %); "
                                 f"see {check}")

    for name, value in values.items():
        print(f"{name} = {value!r}")


def predict(arguments):
    from ardent_sizer import model
    from ardent_sizer.kits import get_kit
    from ardent_sizer.spec import FREQUENCY_GHZ, locked_corners

    kit = get_kit(arguments.kit)
    for name, value, low, high, unit in (("--anode-um", arguments.anode_um, 1.0, 50.0, "um"),
                                         ("--anodes", arguments.anodes, 1, 64, ""),
                                         ("--rb-ohm", arguments.rb_ohm, 100.0, 100e3, "ohm"),
                                         ("--cb-pf", arguments.cb_pf, 0.1, 50.0, "pF"),
                                         ("--bias-v", arguments.bias_v, 0.0, 3.6, "V")):
        if not low <= value <= high:
            raise SizerError(f"{name} {value:g} lies outside {low:g} to {high:g} {unit}".rstrip())
    corners = locked_corners(f"signoff/predistorter_{kit.name}.limits.toml")
    if arguments.corner not in corners:
        raise SizerError(f"unknown corner '{arguments.corner}'; the limits name {', '.join(corners)}")
    corner = corners[arguments.corner]
    network = model.Network(kit.diode(arguments.anode_um, arguments.anodes, corner), arguments.rb_ohm,
                            arguments.cb_pf * 1e-12, arguments.bias_v, FREQUENCY_GHZ * 1e9)
    prediction = model.predict(network)
    figures = {"loss_db": prediction.loss_db, "expansion_db": prediction.expansion_db,
               "phase_dev_deg": prediction.phase_dev_deg, "anode_v": prediction.small.anode_v0,
               "diode_ma": prediction.small.diode_dc_a * 1e3}
    if arguments.json:
        print(json.dumps({"kit": kit.name, "corner": arguments.corner, **figures}, indent=2))
        return
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def lef(arguments):
    from ardent_sizer.kits import get_kit
    from ardent_sizer.layout.lef import write_lef

    kit = get_kit(arguments.kit)
    macro = write_lef(arguments.gds, arguments.cell, arguments.ports.split(), arguments.out, kit)
    box = macro.box
    pins = ", ".join(f"{port} on {'/'.join(sorted({metal.lef for metal, _ in shapes}))}"
                     for port, shapes in macro.pins.items())
    print(f"wrote {arguments.out}: MACRO {macro.name}, {box.width() * macro.dbu:g} by "
          f"{box.height() * macro.dbu:g} um, pins {pins}, {len(macro.obstructions)} pieces of metal under OBS")


def guard_ring(arguments):
    from ardent_sizer.checks import guard_ring as ring
    from ardent_sizer.kits import get_kit

    # An earlier report goes first, so a run that stops before the check leaves none behind.
    if arguments.report:
        Path(arguments.report).unlink(missing_ok=True)
    result = ring.check(arguments.gds, arguments.cell, get_kit(arguments.kit), arguments.report)
    print(result.summary())


def antenna(arguments):
    from ardent_sizer.checks import antenna as rules
    from ardent_sizer.kits import get_kit

    kit = get_kit(arguments.kit)
    if arguments.report:
        Path(arguments.report).unlink(missing_ok=True)
    if arguments.no_gate:
        if not rules.no_gate(arguments.gds, arguments.cell, kit, arguments.report):
            raise SizerError(f"antenna: {arguments.cell}: holds a MOS gate, so its antenna ratios must be checked")
        print(f"antenna: {arguments.cell}: no MOS gate, so no antenna rule applies")
        return
    folder = Path(arguments.work or Path(arguments.gds).parent / "antenna" / arguments.cell)
    print(rules.check(arguments.gds, arguments.cell, kit, folder, arguments.report).summary())


def _number(kind):
    def read(text):
        try:
            value = kind(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise argparse.ArgumentTypeError(f"'{text}' is not a finite number")
        return value
    return read


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"ardent-sizer: error: {message}\n")


def main(argv=None):
    parser = _Parser(prog="ardent-sizer")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=_Parser)
    command = commands.add_parser("size", help="pick the network's counts by the model and confirm them in ngspice")
    command.add_argument("kit")
    command.add_argument("--spec", help="design specification (default spec/KIT.toml)")
    command.add_argument("--out", help="build folder (default build/KIT)")
    command.set_defaults(run=size)

    command = commands.add_parser(
        "build", help="schematics, netlists and layouts of every cell, and the LEF of the top cell, from sizes.json")
    command.add_argument("kit")
    command.add_argument("--spec", help="design specification (default spec/KIT.toml)")
    command.add_argument("--out", help="build folder (default build/KIT)")
    command.set_defaults(run=build)

    command = commands.add_parser("gmid", help="gm/ID tables of the kit's MOS devices at the locked corners")
    command.add_argument("kit")
    command.add_argument("--out", help="build folder (default build/KIT); the tables go into its gmid folder")
    command.add_argument("--jobs", type=_number(int), default=2, help="decks run at once, 1 or 2 (default 2)")
    command.set_defaults(run=gmid)

    command = commands.add_parser("predict", help="loss, expansion and phase deviation from the paper's model")
    command.add_argument("kit")
    command.add_argument("--anode-um", type=_number(float), required=True, help="side of one square anode")
    command.add_argument("--anodes", type=_number(int), default=1, help="anodes in parallel")
    command.add_argument("--rb-ohm", type=_number(float), required=True)
    command.add_argument("--cb-pf", type=_number(float), required=True, help="each of Cb1 and Cb2")
    command.add_argument("--bias-v", type=_number(float), required=True)
    command.add_argument("--corner", default="tt", help="a corner of the locked limits (default tt)")
    command.add_argument("--json", action="store_true")
    command.set_defaults(run=predict)

    command = commands.add_parser(
        "bench", help="one run of a plain bench for signoff, on $SIGNOFF_NETLIST with the diode series term at 0")
    command.add_argument("deck", help="plain ngspice bench, such as benches/sparam.sp")
    command.add_argument("figures", nargs="+", help="figures that the run must print")
    command.add_argument("--timeout-s", type=float, default=120.0)
    command.add_argument("--anode-balance", action="store_true",
                         help="also hold Rb current to diode current within 1 %% in one .op of pd_network")
    # signoff hands a command bench the netlist of one cell, and the loop bench of pd_buffer
    # needs pd_network beside it as its load.
    command.add_argument("--load", action="append", default=[], metavar="NETLIST",
                         help="append a netlist of other cells, such as build/sky130/pd_network.spice")
    command.set_defaults(run=bench)

    command = commands.add_parser(
        "ripple", help="the predicted ripple sidebands from sizes.json, and optionally their check by ngspice .tran")
    command.add_argument("kit")
    command.add_argument("--spec", help="design specification (default spec/KIT.toml)")
    command.add_argument("--out", help="build folder (default build/KIT)")
    command.add_argument("--check", metavar="NETLIST", help="run benches/ripple.sp on this netlist of predistorter")
    command.add_argument("--points", default="tt:1.5 ss_hot:1.5",
                         help='corners and VREF of the check, in one argument (default "tt:1.5 ss_hot:1.5")')
    command.add_argument("--jobs", type=_number(int), default=2, help="runs at once, one thread each (default 2)")
    command.set_defaults(run=ripple)

    command = commands.add_parser(
        "lef", help="LEF abstract of a drawn block: a PIN under each port's label, the rest of its metal as OBS")
    command.add_argument("kit")
    command.add_argument("gds")
    command.add_argument("--cell", required=True, help="the block's top cell")
    command.add_argument("--ports", required=True, help='ports in one argument, such as "RFIN RFOUT BIAS VSS"')
    command.add_argument("--out", required=True, help="LEF file to write")
    command.set_defaults(run=lef)

    command = commands.add_parser(
        "guard-ring", help="fail unless a closed p+ ring with closed metal 1 encloses every MOS gate of a cell")
    command.add_argument("kit")
    command.add_argument("gds")
    command.add_argument("--cell", required=True, help="cell to read, flattened")
    command.add_argument("--report", help="text report, written on a pass and on a fail")
    command.set_defaults(run=guard_ring)

    command = commands.add_parser(
        "antenna", help="Magic's antenna check with the kit's rules on one cell; any violation fails")
    command.add_argument("kit")
    command.add_argument("gds")
    command.add_argument("--cell", required=True, help="cell to read, flattened")
    command.add_argument("--report", help="text report, written on a pass and on a fail")
    command.add_argument("--work", help="folder for Magic's runs (default: antenna/CELL beside the GDS)")
    command.add_argument("--no-gate", action="store_true",
                         help="pass only if the cell holds no MOS gate, which leaves no ratio to check")
    command.set_defaults(run=antenna)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except SizerError as error:
        print(f"ardent-sizer: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
