import argparse
import json
import sys
from dataclasses import asdict
from pathlib import Path

from ardent_sizer import network, schematic
from ardent_sizer.errors import SizerError
from ardent_sizer.kits import get_kit
from ardent_sizer.spec import load_spec


def build(arguments):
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ardent-sizer")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="schematic, netlist and layout of the network")
    command.add_argument("kit")
    command.add_argument("--spec", help="design specification (default spec/KIT.toml)")
    command.add_argument("--out", help="build folder (default build/KIT)")
    command.set_defaults(run=build)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except SizerError as error:
        print(f"ardent-sizer: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
