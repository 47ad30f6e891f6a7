"""The margin benches on the extracted cells, run by sign-off as command benches or on their own.

    python -m itasc.margin flip itasc_dcvs_xor2_1 itasc_dcvs_ao21_1
    python -m itasc.margin quiescent itasc_dcvs_xor2_1 --process ff --vdd 1.62 --temp 125

Under sign-off the corner, the models and the netlists come from its environment. Each figure is printed
as `name = value`, and a run that fails exits non-zero.
"""

import argparse
import sys
from pathlib import Path

from itasc import chain, dcvs, flip, lone, skew, spice

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "signoff" / "itasc" / "netlists"


def flip_bench(setup, names, out=print, check_step=None):
    """The worst flip of each named DCVS cell over its transitions that flip X, as dcvs_CELL_ps. A cell
    with a transition that never settles prints no figure, only a note naming it. With check_step the
    deck runs a second transient at that step, measured by meas statements into flip/meas.txt."""
    made = dcvs.flip_copies(setup, names)
    folder = setup.folder / "flip"
    title = f"DCVS flip of {', '.join(names)} at {setup.corner}, {setup.vdd:g} V, {setup.temp:g} C"
    spice.run(folder, dcvs.deck(title, setup.lines, made, setup.vdd, quiescent=False, check_step=check_step))
    results = dcvs.measure(folder, made, setup.vdd)
    for name in names:
        result, short = results[name], dcvs.cell(name).short
        if result.never:
            out(f"note: {short} prints no flip, as it never settles within {dcvs.AFTER * 1e9:g} ns in "
                f"{'; '.join(result.never)}")
            continue
        worst, figure = result.worst
        out(f"note: {short} worst flip in {worst}")
        out(f"{short}_ps = {flip.ps(figure)}")
    return results


def quiescent_bench(setup, names, out=print):
    """The largest supply current of each named DCVS cell at the operating point, over its legal input
    states, as dcvs_CELL_na."""
    currents = dcvs.held_currents(setup, names, "quiescent", "quiescent current")
    for name in names:
        short = dcvs.cell(name).short
        copy, current = max(((copy, current) for copy, current in currents.items() if copy.cell == name),
                            key=lambda item: item[1])
        out(f"note: {short} draws most at {dcvs.describe(name, copy.state)}")
        out(f"{short}_na = {current * 1e9:.4g}")
    return currents


BENCHES = {"flip": flip_bench, "quiescent": quiescent_bench, "chain": chain.chain_bench,
           "skew": skew.skew_bench, "lone": lone.lone_bench, "lone_s2d": lone.s2d_bench,
           "leakage": lone.leakage_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itasc.margin", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--process", choices=spice.PROCESSES, help="run on our own at this process, "
                        "not under sign-off")
    parser.add_argument("--vdd", type=float, default=1.62, help="V, with --process (default 1.62)")
    parser.add_argument("--temp", type=float, default=125, help="C, with --process (default 125)")
    parser.add_argument("--netlists", type=Path, default=NETLISTS,
                        help="folder of extracted CELL.spice, with --process (default: sign-off's last run)")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "margin",
                        help="folder for the runs, with --process")
    args = parser.parse_args(argv)
    if len(set(args.cells)) != len(args.cells):
        parser.error("a cell is named twice")

    try:
        if args.process:
            netlists = [args.netlists / f"{name}.spice" for name in args.cells]
            setup = spice.own(args.process, args.vdd, args.temp, netlists, args.folder / args.bench)
        else:
            setup = spice.from_signoff()
        BENCHES[args.bench](setup, args.cells)
    except (spice.SpiceError, flip.FlipError, dcvs.DcvsError, chain.ChainError,
            skew.SkewError, lone.LoneError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
