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


def loss_check(arguments):
    from ardent_sizer import loss_check as check
    kit = get_kit(arguments.kit)
    limits = arguments.limits or f"signoff/predistorter_{kit.name}.limits.toml"
    limit, results = check.run(kit, arguments.netlist, limits, arguments.bench, arguments.out,
                               card_as_is=arguments.card_as_is)
    for point, value in results.items():
        print(f"il_db at {point.corner} vref={point.vref:g}: {value:.4f} dB")
    met, point, value = check.verdict(results, limit)
    word = "met" if met else "MISSED"
    print(f"insertion_loss {word}: worst {value:.4f} dB at {point.corner} vref={point.vref:g} (at most {limit:g})")
    agreed = True
    if arguments.against:
        differences = check.disagreements(results, check.read_signoff_values(arguments.against),
                                          arguments.tolerance_db)
        for line in differences:
            print(f"disagrees with signoff at {line}")
        agreed = not differences
        if agreed:
            print(f"agrees with signoff within {arguments.tolerance_db:g} dB at every point")
    return 0 if met and agreed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ardent-sizer")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="schematic, netlist and layout of the network")
    command.add_argument("kit")
    command.add_argument("--spec", help="design specification (default spec/KIT.toml)")
    command.add_argument("--out", help="build folder (default build/KIT)")
    command.set_defaults(run=build)

    command = commands.add_parser("loss-check", help="insertion loss of an extracted network, diode series term at 0")
    command.add_argument("kit")
    command.add_argument("--netlist", required=True, help="netlist of pd_network, as extracted")
    command.add_argument("--limits", help="locked limits (default signoff/predistorter_KIT.limits.toml)")
    command.add_argument("--bench", default="benches/sparam.sp")
    command.add_argument("--out", default="build/loss_check", help="run folder")
    command.add_argument("--card-as-is", action="store_true", help="keep the kit card's series term")
    command.add_argument("--against", help="signoff's spec/values.csv, to compare point by point")
    command.add_argument("--tolerance-db", type=float, default=0.15)
    command.set_defaults(run=loss_check)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except SizerError as error:
        print(f"ardent-sizer: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
