# ==============================================================================
# cli.py   command line of the shareddiff synthesiser
# ==============================================================================

import argparse
import sys
from pathlib import Path

from . import OutputError, SynthesisError, __version__, abstract, synth, write_together

RULES      = "rules/hs333.py"
OUTPUT     = "build/gds"
CONFIG     = "signoff/shareddiff.toml"
THRESHOLDS = "build/thresholds"


def arguments_of(argv):
    parser = argparse.ArgumentParser(prog="shareddiff")
    parser.add_argument("--version", action="version", version=f"shareddiff {__version__}")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("synth", help="draw a cell from its netlist")
    run.add_argument("netlist")
    run.add_argument("--rules", default=RULES, help=f"rule table (default {RULES})")
    run.add_argument("-o", "--output", default=OUTPUT, help=f"folder for CELL.gds and CELL.synth (default {OUTPUT})")
    run.add_argument("--show-order", action="store_true", help="print the synthesis report")
    for name, text in (("char", "characterise every cell into build/lib/"),
                       ("views", "write Verilog models and datasheets from build/lib/")):
        stage = commands.add_parser(name, help=text)
        stage.add_argument("--config", default=CONFIG, help=f"sign-off configuration (default {CONFIG})")
    commands.choices["views"].add_argument("--thresholds", default=THRESHOLDS, metavar="FOLDER",
                                           help=f"slow-slope figures of tools/slow_slope.py --write "
                                                f"(default {THRESHOLDS})")
    view = commands.add_parser("abstract", help="write the LEF macro of a cell GDS")
    view.add_argument("gds")
    view.add_argument("--rules", default=RULES, help=f"rule table (default {RULES})")
    view.add_argument("--netlist", default=None, help="the cell's netlist, whose ports need labels and the GDS's port order")
    return parser.parse_args(argv)


def synthesise(arguments):
    folder = Path(arguments.output)
    if folder.exists() and not folder.is_dir():
        raise OutputError(f"{folder}: -o names a file; it takes a folder")
    cell = synth(arguments.netlist, arguments.rules)
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise OutputError(f"{folder}: cannot be made ({error.strerror})") from None
    report = cell.report()
    write_together([(folder / f"{cell.name}.gds", cell.gds_bytes()), (folder / f"{cell.name}.synth", report.encode())])
    if arguments.show_order:
        sys.stdout.write(report)


def main(argv=None):
    arguments = arguments_of(argv)
    subject = getattr(arguments, "netlist", None) or getattr(arguments, "gds", None) or arguments.config
    try:
        if arguments.command == "synth":
            synthesise(arguments)
        elif arguments.command == "char":
            from . import char
            for path in char.characterise(arguments.config):
                print(f"char: wrote {path}")
        elif arguments.command == "views":
            from . import views
            written = views.generate(arguments.config, threshold_folder=arguments.thresholds)
            print(f"views: wrote {len(written)} files into build/verilog and build/doc")
        else:
            sys.stdout.write(abstract.lef(arguments.gds, arguments.rules, arguments.netlist))
    except SynthesisError as error:
        print(f"shareddiff: {error}", file=sys.stderr)
        return 1
    # A fault of the tool itself still ends in one line, which names it as such.
    except Exception as error:
        print(f"shareddiff: {subject}: internal error, {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
