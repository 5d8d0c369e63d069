import argparse
import json
import os
import sys
from dataclasses import asdict
from pathlib import Path

from ardent_sizer.errors import SizerError


def build(arguments):
    from ardent_sizer import network, schematic
    from ardent_sizer.kits import get_kit
    from ardent_sizer.spec import load_spec

    kit = get_kit(arguments.kit)
    spec = load_spec(arguments.spec or f"spec/{arguments.kit}.toml")
    if spec.kit != kit.name:
        raise SizerError(f"{spec.path}: names kit '{spec.kit}', not '{kit.name}'")
    folder = Path(arguments.out or f"build/{kit.name}")
    folder.mkdir(parents=True, exist_ok=True)

    # SIZES
    plan = network.drawn(spec, kit)
    (folder / "drawn.json").write_text(json.dumps(asdict(plan), indent=2) + "\n")

    # SCHEMATIC AND NETLIST
    cells = network.schematic(plan, kit)
    symbols = {instance.symbol: kit.xschem_lib / instance.symbol for instance in cells.instances}
    sch, _ = schematic.write_schematic(cells, symbols, folder / "xschem")
    schematic.netlist(sch, kit, folder / "pd_network.spice")

    # LAYOUT
    from ardent_sizer.layout import pd_network
    pd_network.build(spec, kit, folder / "pd_network.gds")
    print(f"built pd_network for {kit.name} in {folder}")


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
                             timeout_s=arguments.timeout_s, seed=seed)

    # CURRENT LAW AT THE ANODE
    if arguments.anode_balance:
        check = Path(folder) / "anode_balance"
        currents = anode_balance.measure(header, Path(folder) / "netlist.spice", check)
        rb, diode = currents["rb_current"], currents["diode_current"]
        if not anode_balance.holds(rb, diode):
            raise SizerError(f"the current law at the anode fails: {rb:.6g} A in Rb, {diode:.6g} A in the "
                             f"diodes ({100 * anode_balance.imbalance(rb, diode):.2f} %); see {check}")

    for name, value in values.items():
        print(f"{name} = {value!r}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ardent-sizer")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="schematic, netlist and layout of the network")
    command.add_argument("kit")
    command.add_argument("--spec", help="design specification (default spec/KIT.toml)")
    command.add_argument("--out", help="build folder (default build/KIT)")
    command.set_defaults(run=build)

    command = commands.add_parser(
        "bench", help="one run of a plain bench for signoff, on $SIGNOFF_NETLIST with the diode series term at 0")
    command.add_argument("deck", help="plain ngspice bench, such as benches/sparam.sp")
    command.add_argument("figures", nargs="+", help="figures that the run must print")
    command.add_argument("--timeout-s", type=float, default=120.0)
    command.add_argument("--anode-balance", action="store_true",
                         help="also hold Rb current to diode current within 1 %% in one .op of pd_network")
    command.set_defaults(run=bench)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except SizerError as error:
        print(f"ardent-sizer: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
