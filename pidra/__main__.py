# ----------------------------------------------------------------------------
# __main__.py : python -m pidra STAGE
# ----------------------------------------------------------------------------
import argparse
import sys
import time

from . import flow, kit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pidra")
    parser.add_argument("stage", choices=["netlist", "i0", "corners", "characterise", "sample",
                                          "endoflife", "libraries", "envelope", "derate",
                                          "ringstudy", "gridcheck", "release"])
    parser.add_argument("--cells", nargs="*", help="cells to run (default: every cell)")
    parser.add_argument("--sites", nargs="*", help="characterise only these sites of the cells")
    parser.add_argument("--corners", nargs="*",
                        help="characterise only at these corners, updating each site's record")
    parser.add_argument("--scope", choices=["sample", "release"], default="sample")
    args = parser.parse_args(argv)
    build = kit.BUILD
    started = time.monotonic()
    try:
        if args.stage == "netlist":
            from . import netlist
            specs = flow.load_toml("cells.toml")["cells"]
            unknown = [name for name in args.cells or () if name not in specs]
            if unknown:
                raise flow.FlowError(f"cells {unknown} are not in config/cells.toml")
            netlist.stage({name: specs[name] for name in args.cells or specs}, build)
        elif args.stage == "i0":
            from . import ageing
            ageing.stage_i0(build)
        elif args.stage == "corners":
            from . import ageing
            ageing.stage_corners(build)
        elif args.stage == "characterise":
            flow.characterise(build, args.cells, scope=args.scope, sites=args.sites, corners=args.corners)
        elif args.stage == "sample":
            result = flow.choose_sample(build)
            print(f"sample corner {result['chosen']} at {result['resistance']:.6g} Ohm")
        elif args.stage == "endoflife":
            from . import endoflife
            path, text = endoflife.stage(build)
            print(text, end="")
            print(f"wrote {path}")
        elif args.stage == "gridcheck":
            from . import gridcheck
            rows = gridcheck.stage(build, args.cells)
            print("\n".join(gridcheck.lines(rows)))
            missed = sum(row["ratio"] > 1 for row in rows)
            if missed:
                raise flow.FlowError(f"{missed} of {len(rows)} tables miss the bound between grid points "
                                     f"(build/checks/grid.json)")
        elif args.stage == "libraries":
            for path in flow.libraries(build, args.scope):
                print(f"wrote {path}")
        elif args.stage == "release":
            from . import release
            print(f"released in {release.stage(build)}")
        elif args.stage == "envelope":
            from . import envelope
            for path in envelope.stage(build, args.scope):
                print(f"wrote {path}")
        elif args.stage == "ringstudy":
            from . import ringstudy
            for path in ringstudy.stage(build):
                print(f"wrote {path}")
        elif args.stage == "derate":
            from . import derate
            for path in derate.stage(build, args.scope):
                print(f"wrote {path}")
    except (flow.FlowError, kit.KitError, RuntimeError) as error:
        print(f"pidra {args.stage}: {error}", file=sys.stderr)
        return 1
    print(f"pidra {args.stage}: {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
