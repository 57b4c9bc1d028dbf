import argparse
import sys


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m leash")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check", help="runs the spec file's invariants")
    check.add_argument("spec")
    loop = commands.add_parser("loop", help="behavioural loop, writes build/CONFIG/loop.md and its plot")
    loop.add_argument("spec")
    loop.add_argument("--config", required=True, choices=["survey", "slow_scan"])
    loop.add_argument("--out", default=None)
    loop.add_argument("--sizes", default=None, help="sizes.json of the first integrator; the survey estimate "
                      "of the design description without it")
    tables = commands.add_parser("tables", help="gm/ID tables at every corner, writes build/gmid/CORNER.npz")
    tables.add_argument("spec")
    tables.add_argument("--out", default="build/gmid")
    size = commands.add_parser("size", help="gm/ID sizing of the OTA, the integrator's switches and the pixel column, "
                                "writes build/CONFIG/sizes.json")
    size.add_argument("spec")
    size.add_argument("--config", required=True, choices=["survey", "slow_scan"])
    size.add_argument("--tables", default="build/gmid")
    size.add_argument("--floor", default=None, help="sizes.json whose pair area the sizing keeps (survey's, "
                      "for slow-scan)")
    size.add_argument("--out", default=None)
    net = commands.add_parser("netlist", help="writes build/CONFIG/netlist/ota.spice, integrator.spice, pixel_column.spice and levels.spice "
                                 "from sizes.json")
    net.add_argument("--config", default="survey", choices=["survey", "slow_scan"])
    reporting = commands.add_parser("report", help="predicted against simulated figures of the OTA, "
                                    "writes build/CONFIG/report.md")
    reporting.add_argument("--config", required=True, choices=["survey", "slow_scan"])
    reporting.add_argument("--extracted", action="store_true",
                           help="the extracted figures of signoff run must exist and be current")
    reporting.add_argument("--spec", default="specs/readout.toml")
    reporting.add_argument("--build", default="build")
    reporting.add_argument("--corner", action="append", help="only this corner; may be repeated")
    reporting.add_argument("--bench", action="append", help="only this bench (op, gain, supply, swing, sense, "
                           "noise); may be repeated")
    reporting.add_argument("--jobs", type=int, default=None, help="simulations at a time, nproc by default")
    figures = commands.add_parser("figures", help="writes doc/figures/CONFIG.rst from the build's sizes.json, "
                                  "loop.json and netlists")
    figures.add_argument("--config", required=True, choices=["survey", "slow_scan"])
    figures.add_argument("--out", default=None)
    saturation = commands.add_parser("saturation", help="saturation margins of the OTA's pair, cascodes and tail "
                                     "in the probe bench's static states (states), or the saturated input span "
                                     "against the settling bench's summing-node levels (span); paths default to "
                                     "signoff's")
    saturation.add_argument("action", choices=["states", "span"])
    saturation.add_argument("--header", default=None, help="models, corner and seed; $SIGNOFF_HEADER, or for span "
                            "the header of the deck in the run folder")
    saturation.add_argument("--netlist", default=None, help="ota and integrator subcircuits; $SIGNOFF_NETLIST")
    saturation.add_argument("--dir", default=None, help="run folder; $SIGNOFF_DIR")
    saturation.add_argument("--log", default=None, help="for span, the settling bench's output; run.log in the "
                            "run folder")
    extracted = commands.add_parser("extracted", help="the project's extracted netlist from Magic's: short and "
                                    "supply resistors merged")
    extracted.add_argument("source")
    extracted.add_argument("target")
    guard = commands.add_parser("guard", help="guard-ring rule: each transistor in a closed, contacted tap ring "
                                "tied to its supply, within the latch-up distance")
    guard.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    # check needs the standard library only, so that it runs before the venv exists
    from leash import check as invariants, grid, spec
    try:
        if args.command == "check":
            invariants.run(args.spec)
        elif args.command == "loop":
            from leash import loop as behavioural
            document = invariants.run(args.spec, out=lambda text: None)
            try:
                behavioural.write_report(document, args.config, args.out or f"build/{args.config}", args.sizes)
            except behavioural.LoopError as error:
                print(f"leash: {error}", file=sys.stderr)
                return 1
        elif args.command == "tables":
            from leash import gmid, spice
            try:
                gmid.build(spec.read(args.spec), args.out)
            except (gmid.GmidError, spice.SimulationError) as error:
                print(f"leash: {error}", file=sys.stderr)
                return 1
        elif args.command == "size":
            from leash import gmid
            from leash.integrator import sizing as integrator
            from leash.ota import sizing
            from leash.pixel import sizing as pixel
            document = invariants.run(args.spec, out=lambda text: None)
            floor = grid.read_sizes(args.floor) if args.floor else None
            try:
                tables = gmid.load(args.tables)
                sizes = sizing.size(document, args.config, tables, floor=floor)
                # the pixel column drives one side's sampling capacitors; its levels set the switches' ranges
                caps = sizes["capacitors"]
                sample_pf = caps["unit_count"] * max(t.cmim_ff(caps["unit_side_um"], caps["unit_side_um"])
                                                     for t in tables.values()) * 1e-3
                sizes["pixel_column"] = pixel.size(document, tables, sample_pf)
                # the switches at the levels, and the levels at those switches, until the levels and
                # the devices come back unchanged: the switches are then sized at the final levels
                for _ in range(integrator.LEVEL_PASSES):
                    before = (sizes.get("levels"), sizes["devices"], sizes.get("integrator", {}).get("devices"))
                    sizes["integrator"] = integrator.size_switches(sizes, tables, document, args.config)
                    sizes = integrator.choose_levels(sizes, tables, document, args.config)
                    if (sizes["levels"], sizes["devices"], sizes["integrator"]["devices"]) == before:
                        break
                else:
                    raise integrator.IntegratorError(f"{args.config}: the levels still move after "
                                                     f"{integrator.LEVEL_PASSES} passes of switches and levels")
                sizes["integrator"]["predicted"] = integrator.predict(sizes, tables, document, args.config)
            except (gmid.GmidError, sizing.SizingError, integrator.IntegratorError, pixel.PixelError) as error:
                print(f"leash: {error}", file=sys.stderr)
                return 1
            grid.write_sizes(args.out or f"build/{args.config}/sizes.json", sizes)
        elif args.command == "figures":
            from leash import figures as generated
            try:
                print(generated.write(args.config, out=args.out or generated.ROOT / "doc" / "figures"))
            except generated.FiguresError as error:
                print(f"leash: {error}", file=sys.stderr)
                return 1
        elif args.command == "netlist":
            from leash.integrator import netlist as integrator_netlist
            from leash.ota import netlist as ota_netlist
            from leash.pixel import netlist as pixel_netlist
            sizes = grid.read_sizes(f"build/{args.config}/sizes.json")
            ota_netlist.write_netlist(f"build/{args.config}/netlist/ota.spice", sizes)
            pixel_netlist.write_pixel_column(f"build/{args.config}/netlist/pixel_column.spice", sizes)
            integrator_netlist.write_integrator(f"build/{args.config}/netlist/integrator.spice", sizes)
            integrator_netlist.write_levels(f"build/{args.config}/netlist/levels.spice", sizes)
        elif args.command == "report":
            from leash import gmid, report, spice
            from leash.ota import sizing
            try:
                if args.jobs is not None and args.jobs < 1:
                    raise report.ReportError(f"--jobs {args.jobs}: expected at least 1")
                failed = report.run(args.config, args.spec, args.build, args.corner, args.bench, args.jobs,
                                    args.extracted, "python -m leash " + " ".join(argv or sys.argv[1:]))
            except (report.ReportError, gmid.GmidError, sizing.SizingError, spice.SimulationError) as error:
                print(f"leash: {error}", file=sys.stderr)
                return 1
            if failed:
                print(f"leash: {report.count(failed)} outside tolerance", file=sys.stderr)
                return 1
        elif args.command == "saturation":
            from leash import spice
            from leash.ota import saturation
            try:
                saturation.main(args.action, args.header, args.netlist, args.dir, args.log)
            except (saturation.SaturationError, spice.SimulationError) as error:
                print(f"leash: {error}", file=sys.stderr)
                return 1
        elif args.command == "extracted":
            from leash import extraction
            try:
                counts = extraction.write_reduced(args.source, args.target)
            except extraction.ExtractionError as error:
                print(f"leash: {error}", file=sys.stderr)
                return 1
            print(f"{args.target}: {counts['nodes']} nodes, {counts['R']} resistors, {counts['C']} capacitors, "
                  f"{counts['X']} devices; {counts['dropped C']} capacitors within a merged node dropped")
        elif args.command == "guard":
            from leash import guard as rings
            failed = 0
            for gds in args.gds:
                try:
                    devices = rings.check_guard_rings(gds)
                    print(f"{gds}: every device in its guard ring ({len(devices)} checked)")
                except rings.GuardError as error:
                    failed += 1
                    for violation in error.violations:
                        print(f"{gds}: {violation}")
                    if not error.violations:
                        print(f"leash: {error}", file=sys.stderr)
            if failed:
                print(f"leash: {failed} of {len(args.gds)} layouts fail the guard-ring rule", file=sys.stderr)
                return 1
    except (grid.GridError, spec.SpecError, invariants.InvariantError) as error:
        print(f"leash: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
