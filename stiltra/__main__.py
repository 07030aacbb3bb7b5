import argparse
import sys
from pathlib import Path

from . import library, template
from .blocks import block
from .views import platform, verilog


class DefaultsShown(argparse.HelpFormatter):
    """Help that ends each option with its default, so that a hand run sees
    where it writes before it overwrites a build folder."""

    def _get_help_string(self, action):
        if action.default in (None, False, argparse.SUPPRESS) or "%(default)" in (action.help or ""):
            return action.help
        return f"{action.help} (default: %(default)s)"


def fail(error):
    for line in str(error).splitlines():
        print(f"stiltra: {line}", file=sys.stderr)
    return 1


def write(path, text):
    out = Path(path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)


def parser():
    top = argparse.ArgumentParser(prog="stiltra")
    commands = top.add_subparsers(dest="command", required=True)

    def command(name, summary):
        return commands.add_parser(name, help=summary, formatter_class=DefaultsShown)

    # Template views
    tcl = command("template-tcl", "write a template as Tcl variables")
    tcl.add_argument("toml")
    tcl.add_argument("-o", "--out", required=True)
    site = command("site-lef", "write a template's site as LEF")
    site.add_argument("toml")
    site.add_argument("-o", "--out", required=True)
    tracks = command("tracks", "write OpenROAD routing tracks for a template's rows")
    tracks.add_argument("toml")
    tracks.add_argument("--platform-tracks", required=True,
                        help="the platform's make_tracks.tcl, for the pitches of every layer")
    tracks.add_argument("-o", "--out", required=True)

    # Cell views and lists
    model = command("verilog", "write a cell's functional Verilog model")
    model.add_argument("cell")
    model.add_argument("--functions", required=True)
    model.add_argument("--netlist", required=True)
    model.add_argument("--library", help="the template's sign-off configuration, whose cell list binds")
    model.add_argument("-o", "--out", required=True)
    listing = command("cells", "print a template's cell list, one a line")
    listing.add_argument("config")
    near = command("typo-hint", "name the candidate most like a cell name, or print nothing")
    near.add_argument("cell")
    near.add_argument("candidates", nargs="*")
    near.add_argument("--kind", default="cell", help="what the candidates are, in the sentence")

    # Blocks
    access = command("pin-access", "count the on-track via sites of every signal pin")
    access.add_argument("lef", nargs="+")
    access.add_argument("--techlef", required=True)
    access.add_argument("--tracks", required=True, help="the platform's make_tracks.tcl")
    access.add_argument("--least", type=int, default=2, help="the library's goal, in sites a pin")
    access.add_argument("--report", help="write the Markdown report here")
    netlist = command("block", "write a template's routed block as structural Verilog")
    netlist.add_argument("config", help="the template's sign-off configuration, whose cell list binds")
    netlist.add_argument("-o", "--out", required=True)
    netlist.add_argument("--flow-tcl", required=True,
                         help="the Tcl file of the block's tap, LEF and layouts, for the flow and the GDS script")
    routed_figures = command("block-figures", "size, cell counts, utilisation and router violations of a routed block")
    routed_figures.add_argument("--def", dest="def_path", required=True)
    routed_figures.add_argument("--log", required=True, help="the flow's log, with the detailed router's iterations")
    routed_figures.add_argument("--lef", nargs="+", required=True, help="LEF files with every site and cell of the DEF")
    routed_figures.add_argument("-o", "--out", required=True)

    # Retargeter
    move = command("retarget", "move a drawn cell into a target template")
    move.add_argument("source", help="the source cell's .mag")
    move.add_argument("--template", required=True, help="the target template, which names each cell's source")
    move.add_argument("--out", required=True, help="the folder of the target .mag")
    move.add_argument("--json", default="build/retarget", help="the folder of the cell's record")
    move.add_argument("--source-schematic", help="the source cell's netlist; a cell with no device has none")
    move.add_argument("--target-schematic", required=True, help="the target cell's netlist")
    move.add_argument("--no-drc", action="store_true", help="leave out Magic's DRC count in the record")
    sources = command("retarget-sources", "print each listed cell and its source as CELL:SOURCE, a pair a line")
    sources.add_argument("config", help="the target template's sign-off configuration, whose cell list binds")
    sources.add_argument("--template", required=True, help="the target template, with its [retarget.cells]")
    sizes = command("widths", "each retargeted cell's width against its bound and the kit's cell")
    sizes.add_argument("config", help="the target template's sign-off configuration, whose cell list binds")
    sizes.add_argument("--template", required=True, help="the target template, with its [retarget.cells]")
    sizes.add_argument("--retarget", required=True, help="the folder of the retargeter's CELL.json records")
    sizes.add_argument("--kit-lef", required=True, help="the kit's merged cell LEF, for the size of each kit cell")
    sizes.add_argument("--times", help="times.json of make retarget-times")
    sizes.add_argument("--report", required=True, help="write the Markdown report here")
    return top


def main(argv=None):
    args = parser().parse_args(argv)

    if args.command == "retarget-sources":
        try:
            pairs = library.retarget_sources(args.config, args.template)
        except (library.LibraryError, template.TemplateError) as error:
            return fail(error)
        for cell, source in pairs.items():
            print(f"{cell}:{source}")

    if args.command == "retarget":
        # Imported here, because only the venv has OR-Tools and make runs the
        # list commands with the system Python.
        from .retarget import pipeline
        return pipeline.main(args)

    if args.command == "widths":
        from .retarget import widths
        try:
            found = widths.read(args.config, args.template, args.retarget, args.kit_lef)
            times = widths.read_times(args.times, found.cells) if args.times else None
            run = widths.describe(*widths.checkout_state(Path.cwd()))
        except widths.WidthsError as error:
            return fail(error)
        sources = [args.config, args.template, f"{args.retarget.rstrip('/')}/CELL.json",
                   platform.shown(args.kit_lef), *([args.times] if args.times else [])]
        write(args.report, widths.report(found, times, run, sources))
        for cell, over, bound in widths.over_bound(found.cells):
            print(f"over its bound, for signoff/pending: {widths.pending_row(cell, over, bound)}")

    if args.command == "pin-access":
        from .blocks import pinaccess
        try:
            rules = pinaccess.read_rules(args.techlef, args.tracks)
            counts = pinaccess.count(args.lef, rules)
        except pinaccess.PinAccessError as error:
            return fail(error)
        for cell in sorted(counts):
            pins = " ".join(f"{pin} {len(found)}" for pin, found in sorted(counts[cell].items()))
            print(f"{cell}: {pins or 'no signal pin'}")
        if args.report:
            sources = [platform.shown(path) for path in (*args.lef, args.techlef, args.tracks)]
            write(args.report, pinaccess.report(counts, args.least, sources))

    if args.command == "cells":
        try:
            names = library.cells(args.config)
        except library.LibraryError as error:
            return fail(error)
        print("\n".join(names))

    if args.command == "typo-hint":
        hint = library.typo_hint(args.cell, args.candidates, args.kind)
        if hint:
            print(hint)

    if args.command == "block":
        try:
            placed = block.plan(args.config)
        except block.BlockError as error:
            return fail(error)
        netlist_text, flow_text = block.netlist(placed, args.config), block.flow_tcl(placed, args.config)
        write(args.out, netlist_text)
        write(args.flow_tcl, flow_text)

    if args.command == "block-figures":
        from .blocks import routed
        try:
            routed.write(args.def_path, args.lef, args.log, args.out, f"{args.def_path} and {args.log}")
        except routed.FiguresError as error:
            return fail(error)

    if args.command == "template-tcl":
        try:
            loaded = template.load(args.toml)
        except template.TemplateError as error:
            return fail(error)
        write(args.out, "\n".join(template.tcl_lines(loaded)) + "\n")

    if args.command in ("site-lef", "tracks"):
        try:
            loaded = template.load(args.toml)
            if args.command == "site-lef":
                text = platform.site_lef(loaded)
            else:
                text = platform.tracks_tcl(loaded, args.platform_tracks)
        except template.TemplateError as error:
            return fail(error)
        write(args.out, text)

    if args.command == "verilog":
        try:
            listed = library.cells(args.library) if args.library else None
            functions = verilog.load_functions(args.functions, args.cell, listed)
            ports = verilog.subckt_ports(args.netlist, args.cell)
            text = verilog.model(args.cell, ports, functions,
                                 f"{args.functions} and the ports of {args.netlist}")
        except (verilog.ModelError, library.LibraryError, FileNotFoundError) as error:
            return fail(error)
        write(args.out, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
