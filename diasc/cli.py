"""The diasc command line."""

import argparse
import os
import sys
from pathlib import Path

from diasc import __version__
from diasc.explain import TERMS as EXPLAIN_TERMS

COMMANDS = {
    "size": "size a block for least area under every budget at every corner",
    "explain": "break the error budget into its terms",
    "check": "hold each predicted figure against ngspice",
    "build": "write netlists, layouts and bench decks of a block",
    "signoff": "run the sign-off command on a block and write its views",
}


def _positive_count(word):
    try:
        value = int(word)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{word!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{word!r} must be at least 1")
    return value


def _parser():
    parser = argparse.ArgumentParser(
        prog="diasc", description="Sizing of passive charge-domain front ends on SKY130.")
    parser.add_argument("--version", action="version", version=f"diasc {__version__}")
    commands = parser.add_subparsers(dest="command", metavar="COMMAND")
    for name, summary in COMMANDS.items():
        sub = commands.add_parser(name, help=summary, description=summary)
        if name == "check":
            sub.add_argument("cell", help="dft4, or one of the cells share2, share2u, sharemul and sampler")
            sub.add_argument("--corners", default="tt,ss,ff", help="corners of the locked limits, with commas")
            sub.add_argument("--mc", type=_positive_count, help="this many mismatch samples as well")
            sub.add_argument("--seed", type=int, help="the draw of the mismatch samples")
            sub.add_argument("-j", "--jobs", type=_positive_count, default=min(2, os.cpu_count() or 1),
                             help="benches run at once, one ngspice thread each")
            sub.add_argument("--root", default=".", help="the project's root")
        elif name == "size":
            sub.add_argument("block", help="a block name (blocks/NAME/NAME.yaml) or the path of its description")
            sub.add_argument("--fs", type=float, required=True, help="sample rate in S/s, the description's")
            sub.add_argument("--vdd", type=float, required=True, help="supply in V, the description's")
            sub.add_argument("--objective", default="area", help="what the search makes least: area or energy")
            sub.add_argument("--out", help="the sizing file, by default the one the description names")
            sub.add_argument("--seed", type=int, default=7, help="the seed of the search")
            sub.add_argument("--rounds", type=_positive_count, default=3,
                             help="times the sampler table is made again where the search lands")
            sub.add_argument("-j", "--jobs", type=_positive_count, default=min(4, os.cpu_count() or 1),
                             help="benches run at once when the sampler table is made again")
            sub.add_argument("--root", default=".", help="the project's root")
        elif name == "explain":
            sub.add_argument("block", help="a block name (blocks/NAME/NAME.yaml) or the path of its description")
            sub.add_argument("--sizing", help="the sizing file, by default the one the description names")
            sub.add_argument("--corner", help="one corner of the locked limits, by default every corner")
            sub.add_argument("--term", help="break one term into its parts: " + ", ".join(EXPLAIN_TERMS))
            sub.add_argument("--root", default=".", help="the project's root")
        else:
            sub.add_argument("arguments", nargs=argparse.REMAINDER)
    return parser


def check(args):
    from diasc import cellcheck, dft4check
    from diasc.check import HEADER, worst

    if args.seed is not None and args.mc is None:
        print("diasc check: --seed draws mismatch samples and needs --mc", file=sys.stderr)
        return 2
    corners = [corner.strip() for corner in args.corners.split(",") if corner.strip()]
    root = Path(args.root)
    sampled, failures = [], []
    if args.cell == "dft4":
        try:
            dft4check.models(root, corners)
        except dft4check.CheckError as error:
            print(f"diasc check: {error}", file=sys.stderr)
            return 2
        rows, failures = dft4check.execute(root, corners, samples=args.mc or 0, seed=args.seed, jobs=args.jobs)
    else:
        try:
            runs = cellcheck.plan(root, args.cell, corners)
        except cellcheck.CheckError as error:
            print(f"diasc check: {error}", file=sys.stderr)
            return 2
        rows, failures = cellcheck.execute(root, runs, jobs=args.jobs)
        if args.mc:
            sampled, more = cellcheck.execute(root, runs, samples=args.mc, seed=args.seed, jobs=args.jobs)
            failures += more

    print(HEADER)
    for row in rows:
        print(row.line())
    if sampled:
        print(f"\nworst of {args.mc} mismatch samples" + (f", seed {args.seed}" if args.seed is not None else ""))
        groups = {}
        for row in sampled:
            groups.setdefault((row.bench, row.corner, row.figure), []).append(row)
        for group in groups.values():
            print(worst(group).line())

    judged = rows + sampled
    failed = [row for row in judged if not row.passed]
    print()
    for bench in dict.fromkeys(row.bench for row in judged):
        found = worst([row for row in judged if row.bench == bench])
        print(f"worst {bench}: {found.figure} at {found.corner}, {found.deviation:.3g} {found.unit} off "
              f"where {found.allowed:.3g} is allowed ({found.run})")
    for failure in failures:
        print(f"could not be read: {failure}")
    if args.cell == "dft4" and not args.mc:
        print("the Monte Carlo rows were not run: give --mc N")
    print(f"{len(judged)} figures, {len(judged) - len(failed)} pass, {len(failed)} fail, "
          f"{len(failures)} runs could not be read")
    return 0 if not failed and not failures and judged else 1


def _description(root, block):
    path = Path(block)
    if path.suffix in (".yaml", ".yml"):
        return path if path.is_absolute() else root / path
    return root / "blocks" / block / f"{block}.yaml"


def explain(args):
    from diasc import budget
    from diasc.block import DescriptionError, load_block
    from diasc.explain import explain as explain_block
    from diasc.sampler import SamplerTableError, load_sampler_table
    from diasc.sizing import load_sizing
    from diasc.switch_tables import SwitchTableError

    root = Path(args.root)
    if args.term is not None and args.term not in EXPLAIN_TERMS:
        print(f"diasc explain: --term {args.term!r}: expected one of {', '.join(EXPLAIN_TERMS)}", file=sys.stderr)
        return 2
    try:
        block = load_block(_description(root, args.block), root)
        sizing_path = Path(args.sizing) if args.sizing else block.sizing_path
        sizing = load_sizing(sizing_path, block.name)
        corners = None
        if args.corner:
            block.corner(args.corner)
            corners = [args.corner]
        sampler = load_sampler_table()
        text, rows = explain_block(block, sizing, sampler, corners, args.term)
    except (DescriptionError, SamplerTableError, SwitchTableError, budget.BudgetError) as error:
        print(f"diasc explain: {error}", file=sys.stderr)
        return 2
    print(f"{block.name}, sizing {sizing_path}")
    print(text)
    unmet = sorted({f"{row.name} at {row.corner}" for row in rows if not row.met and "stretch" not in row.name})
    print(f"unmet rows: {', '.join(unmet) if unmet else 'none'}")
    return 0


def main(argv=None):
    parser = _parser()
    args = parser.parse_args(argv)
    if args.command is None:
        parser.print_usage(sys.stderr)
        return 2
    if args.command == "check":
        return check(args)
    if args.command == "explain":
        return explain(args)
    if args.command == "size":
        from diasc.size import run
        return run(args)
    print(f"diasc {args.command}: not built yet", file=sys.stderr)
    return 3
