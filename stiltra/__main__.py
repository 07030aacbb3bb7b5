import argparse
import sys
from pathlib import Path

from . import library, template
from .blocks import block
from .views import verilog


def platform_path(path):
    from .views.platform import shown
    return shown(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stiltra")
    commands = parser.add_subparsers(dest="command", required=True)
    tcl = commands.add_parser("template-tcl", help="write a template as Tcl variables")
    tcl.add_argument("toml")
    tcl.add_argument("-o", "--out", required=True)
    site = commands.add_parser("site-lef", help="write a template's site as LEF")
    site.add_argument("toml")
    site.add_argument("-o", "--out", required=True)
    tracks = commands.add_parser("tracks", help="write OpenROAD routing tracks for a template's rows")
    tracks.add_argument("toml")
    tracks.add_argument("--platform-tracks", required=True,
                        help="the platform's make_tracks.tcl, for the pitches of every layer")
    tracks.add_argument("-o", "--out", required=True)
    model = commands.add_parser("verilog", help="write a cell's functional Verilog model")
    model.add_argument("cell")
    model.add_argument("--functions", required=True)
    model.add_argument("--netlist", required=True)
    model.add_argument("--library", help="the template's sign-off configuration, whose cell list binds")
    model.add_argument("-o", "--out", required=True)
    listing = commands.add_parser("cells", help="print a template's cell list, one a line")
    listing.add_argument("config")
    access = commands.add_parser("pin-access", help="count the on-track via sites of every signal pin")
    access.add_argument("lef", nargs="+")
    access.add_argument("--techlef", required=True)
    access.add_argument("--tracks", required=True, help="the platform's make_tracks.tcl")
    access.add_argument("--least", type=int, default=2, help="the library's goal, in sites a pin")
    access.add_argument("--report", help="write the Markdown report here")
    netlist = commands.add_parser("block", help="write a template's routed block as structural Verilog")
    netlist.add_argument("config", help="the template's sign-off configuration, whose cell list binds")
    netlist.add_argument("-o", "--out", required=True)
    netlist.add_argument("--flow-tcl", required=True,
                         help="the Tcl file of the block's tap, LEF and layouts, for the flow and the GDS script")
    routed_figures = commands.add_parser("block-figures", help="size, cell counts, utilisation and router violations of a routed block")
    routed_figures.add_argument("--def", dest="def_path", required=True)
    routed_figures.add_argument("--log", required=True, help="the flow's log, with the detailed router's iterations")
    routed_figures.add_argument("--lef", nargs="+", required=True, help="LEF files with every site and cell of the DEF")
    routed_figures.add_argument("-o", "--out", required=True)
    move = commands.add_parser("retarget", help="move a drawn cell into a target template")
    move.add_argument("source", help="the source cell's .mag")
    move.add_argument("--template", required=True, help="the target template, which names each cell's source")
    move.add_argument("--out", required=True, help="the folder of the target .mag")
    move.add_argument("--json", default="build/retarget", help="the folder of the cell's record")
    move.add_argument("--source-schematic", help="the source cell's netlist; a cell with no device has none")
    move.add_argument("--target-schematic", required=True, help="the target cell's netlist")
    move.add_argument("--no-drc", action="store_true", help="leave out Magic's DRC count in the record")
    sources = commands.add_parser("retarget-sources", help="print each target cell and its source, a pair a line")
    sources.add_argument("template")
    sizes = commands.add_parser("widths", help="each retargeted cell's width against its bound and the kit's cell")
    sizes.add_argument("config", help="the target template's sign-off configuration, whose cell list binds")
    sizes.add_argument("--template", required=True, help="the target template, with its [retarget.cells]")
    sizes.add_argument("--retarget", required=True, help="the folder of the retargeter's CELL.json records")
    sizes.add_argument("--kit-lef", required=True, help="the kit's merged cell LEF, for the size of each kit cell")
    sizes.add_argument("--times", help="times.json of make retarget-times")
    sizes.add_argument("--report", required=True, help="write the Markdown report here")
    args = parser.parse_args(argv)

    if args.command == "retarget-sources":
        try:
            loaded = template.load(args.template)
        except template.TemplateError as error:
            print(f"stiltra: {error}", file=sys.stderr)
            return 1
        for cell, entry in loaded.retarget_cells().items():
            print(cell, entry["source"])

    if args.command == "retarget":
        from .retarget import pipeline
        return pipeline.main(args)

    if args.command == "widths":
        from .retarget import widths
        try:
            found = widths.read(args.config, args.template, args.retarget, args.kit_lef)
            times = widths.read_times(args.times, found.cells) if args.times else None
            run = widths.describe(*widths.checkout_state(Path.cwd()))
        except widths.WidthsError as error:
            print(f"stiltra: {error}", file=sys.stderr)
            return 1
        sources = [args.config, args.template, f"{args.retarget.rstrip('/')}/CELL.json",
                   platform_path(args.kit_lef), *([args.times] if args.times else [])]
        out = Path(args.report)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(widths.report(found, times, run, sources))
        for cell, over, bound in widths.over_bound(found.cells):
            print(f"over its bound, for signoff/pending: {widths.pending_row(cell, over, bound)}")

    if args.command == "pin-access":
        from .blocks import pinaccess
        try:
            rules = pinaccess.read_rules(args.techlef, args.tracks)
            counts = pinaccess.count(args.lef, rules)
        except pinaccess.PinAccessError as error:
            print(f"stiltra: {error}", file=sys.stderr)
            return 1
        for cell in sorted(counts):
            pins = " ".join(f"{pin} {len(found)}" for pin, found in sorted(counts[cell].items()))
            print(f"{cell}: {pins or 'no signal pin'}")
        if args.report:
            sources = [platform_path(path) for path in (*args.lef, args.techlef, args.tracks)]
            out = Path(args.report)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(pinaccess.report(counts, args.least, sources))

    if args.command == "cells":
        try:
            names = library.cells(args.config)
        except library.LibraryError as error:
            print(f"stiltra: {error}", file=sys.stderr)
            return 1
        print("\n".join(names))

    if args.command == "block":
        try:
            placed = block.plan(args.config)
        except block.BlockError as error:
            print(f"stiltra: {error}", file=sys.stderr)
            return 1
        for path, text in ((args.out, block.netlist(placed, args.config)),
                           (args.flow_tcl, block.flow_tcl(placed, args.config))):
            out = Path(path)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(text)

    if args.command == "block-figures":
        from .blocks import routed
        try:
            routed.write(args.def_path, args.lef, args.log, args.out, f"{args.def_path} and {args.log}")
        except routed.FiguresError as error:
            print(f"stiltra: {error}", file=sys.stderr)
            return 1

    if args.command == "template-tcl":
        try:
            loaded = template.load(args.toml)
        except template.TemplateError as error:
            print(f"stiltra: {error}", file=sys.stderr)
            return 1
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text("\n".join(template.tcl_lines(loaded)) + "\n")
    if args.command in ("site-lef", "tracks"):
        # Imported here, so that the other commands don't read platform.py and
        # their make rules need not list it.
        from .views import platform
        try:
            loaded = template.load(args.toml)
            if args.command == "site-lef":
                text = platform.site_lef(loaded)
            else:
                text = platform.tracks_tcl(loaded, args.platform_tracks)
        except template.TemplateError as error:
            print(f"stiltra: {error}", file=sys.stderr)
            return 1
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    if args.command == "verilog":
        try:
            listed = library.cells(args.library) if args.library else None
            functions = verilog.load_functions(args.functions, args.cell, listed)
            ports = verilog.subckt_ports(args.netlist, args.cell)
            text = verilog.model(args.cell, ports, functions,
                                 f"{args.functions} and the ports of {args.netlist}")
        except (verilog.ModelError, library.LibraryError, FileNotFoundError) as error:
            print(f"stiltra: {error}", file=sys.stderr)
            return 1
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
