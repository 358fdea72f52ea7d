# ----------------------------------------------------------------------------
# cli.py   command line of the Pocogap tool
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

from pocogap import floorplan
from pocogap.design import DesignError, read_description
from pocogap.netlist import write_netlist
from pocogap.spec import SpecError, load_spec

LIMITS = "signoff/brokaw.limits.toml"
DESIGN = "designs/brokaw.toml"
GDS_CHECKS = {"layout": "layoutcheck", "lu_b": "lub", "wide_metal": "widemetal"}


class RunError(Exception):
    pass


def _size(arguments):
    from pocogap import kit, ngspice, respin, sizing

    spec = load_spec(arguments.limits, arguments.design)
    build = pathlib.Path(arguments.build)
    try:
        state, attempts = respin.size(spec, build, arguments.jobs or respin.default_jobs())
    except respin.Refusal as refusal:
        respin.write_refusal(spec, build, arguments.limits, arguments.design, str(refusal),
                             refusal.state, refusal.attempts)
        raise RunError(f"refused: {refusal}") from None
    except (sizing.SizingError, ngspice.NgspiceError, kit.KitError, DesignError) as error:
        respin.write_refusal(spec, build, arguments.limits, arguments.design, str(error))
        raise RunError(str(error)) from None

    try:
        placed = floorplan.placed(state.description)
    except DesignError as error:
        message = f"the sized cell is refused, because {error}"
        respin.write_refusal(spec, build, arguments.limits, arguments.design, message, state,
                             attempts)
        raise RunError(message) from None
    respin.write(state, attempts, build, arguments.limits, arguments.design, placed)
    tuning, result = state.tuning, state.result
    typical = tuning.final[tuning.typical]
    spread = [entry for entry in state.predictions if entry.row.figure == respin.SPREAD][0]
    print(f"k = {result.qa_count}, R1 = {result.r1:.0f} ohm, R2 = {tuning.r2_units:g} units, "
          f"Ra/Rb = {tuning.ra.units:g}/{tuning.rb.units:g} units, VREF = "
          f"{typical.vref_room:.4f} V at 27 C, sigma/mean {spread.value:.3f}% at "
          f"{spread.corner}")


def _jobs(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} runs at once is fewer than one")
    return value


def _netlist(arguments):
    description = read_description(arguments.description)
    text = write_netlist(description, arguments.cell)
    out = pathlib.Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)


def _mc_report(arguments):
    from pocogap import budget, kit, mcreport

    try:
        print(mcreport.report(arguments.values, arguments.config, arguments.figures,
                              arguments.plots, arguments.root))
    except (mcreport.ReportError, budget.BudgetError, kit.KitError) as error:
        raise RunError(str(error)) from None


def _fault_report(arguments):
    from pocogap import faultreport

    try:
        text, judged = faultreport.report(arguments.report, arguments.config)
    except faultreport.FaultReportError as error:
        raise RunError(str(error)) from None
    print(text)
    if not judged:
        raise RunError("a planted fault was not judged by the sign-off run")


def _gds_check(arguments):
    import importlib

    from pocogap.gdscheck.gds import GdsCheckError

    module = importlib.import_module(f"pocogap.gdscheck.{GDS_CHECKS[arguments.check]}")
    try:
        text, passed = module.run(arguments.gds, arguments.cell, arguments.description)
    except GdsCheckError as error:
        raise RunError(f"{arguments.check} on {arguments.cell}: {error}") from None
    print(text)
    if not passed:
        raise RunError(f"{arguments.check} on {arguments.cell}: violated")


def _family_report(arguments):
    from pocogap import family

    if arguments.out and arguments.only:
        raise RunError("family-report: --out writes the whole family, so it takes no --only")
    try:
        signed = {}
        for entry in arguments.signed or ():
            name, _, folder = entry.partition("=")
            if not name or not folder:
                raise RunError(f"family-report: --signed {entry!r} is not CASE=FOLDER")
            if name in signed:
                raise RunError(f"family-report: --signed gives {name} twice")
            signed[name] = folder
        result = family.report(arguments.cases, arguments.build, arguments.pending,
                               arguments.only, signed, arguments.config)
    except family.FamilyError as error:
        raise RunError(str(error)) from None
    print(result.text)
    if arguments.out and result.complete:
        family.write_document(result, arguments.out)
        print(f"family: written to {arguments.out}")
    elif arguments.out:
        print(f"family: {arguments.out} is not written, because {len(result.unjudged)} "
              f"cases cannot be judged, and any copy there is out of date")
    if not result.passed:
        raise RunError("family-report failed:\n  " + "\n  ".join(result.problems))


def _check(arguments):
    load_spec(arguments.limits, arguments.design)
    print("specification and design choices read")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pocogap")
    commands = parser.add_subparsers(dest="command", required=True)

    check = commands.add_parser("check", help="read the specification only")
    size = commands.add_parser("size", help="size the cells and write the description")
    for command in (check, size):
        command.add_argument("--limits", default=LIMITS)
        command.add_argument("--design", default=DESIGN)
    size.add_argument("--build", default="build/brokaw")
    size.add_argument("--jobs", type=_jobs, default=None,
                      help="ngspice runs at once, by default the usable cores, at most 3")

    netlist = commands.add_parser("netlist", help="write a cell's SPICE subcircuit")
    netlist.add_argument("--description", default="build/brokaw/design.json")
    netlist.add_argument("--cell", default="brokaw_core")
    netlist.add_argument("--out", required=True)

    report = commands.add_parser("mc-report", help="Monte Carlo VREF spread against the budget")
    report.add_argument("--values", default="build/signoff/brokaw.sim.mc/spec/values.csv")
    report.add_argument("--config", default="signoff/brokaw.toml")
    report.add_argument("--figures", default="build/brokaw/mc_figures.json")
    report.add_argument("--plots", default="build/mc")
    report.add_argument("--root", default=".")

    faults = commands.add_parser("fault-report",
                                 help="whether the sign-off run judged every planted fault")
    faults.add_argument("--report", default="build/signoff/brokaw/report.json")
    faults.add_argument("--config", default="signoff/brokaw.toml")

    gds_check = commands.add_parser("gds-check", help="an own check of a built layout")
    gds_check.add_argument("check", choices=sorted(GDS_CHECKS))
    gds_check.add_argument("--gds", required=True)
    gds_check.add_argument("--cell", required=True)
    gds_check.add_argument("--description", default="build/brokaw/design.json")

    family = commands.add_parser("family-report",
                                 help="sizing outcome of each case of the family")
    family.add_argument("--cases", default="tests/cases/specs")
    family.add_argument("--build", default="build/family")
    family.add_argument("--out", help="the datasheet of the whole family, e.g. doc/family.rst")
    family.add_argument("--pending", default="signoff/pending")
    family.add_argument("--only", nargs="+", metavar="NAME")
    family.add_argument("--signed", action="append", metavar="CASE=FOLDER",
                        help="a case signed off whole, with the folder of its record")
    family.add_argument("--config", default="signoff/brokaw.toml",
                        help="the sign-off configuration whose own rows the record holds")

    arguments = parser.parse_args(argv)
    handlers = {"check": _check, "size": _size, "netlist": _netlist, "mc-report": _mc_report,
                "fault-report": _fault_report, "gds-check": _gds_check,
                "family-report": _family_report}
    try:
        handlers[arguments.command](arguments)
    except (SpecError, DesignError, RunError) as error:
        print(f"pocogap: {error}", file=sys.stderr)
        return 1
    return 0
