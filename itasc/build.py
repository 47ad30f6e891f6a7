"""Build every cell's GDS and LEF into build/: python -m itasc.build [CELL ...]."""

import argparse
import sys
from pathlib import Path

from . import cells, lef, record, template
from .layout import LayoutError
from .record import RecordError
from .rules import RuleError

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itasc.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default=str(ROOT / "build"), help="build folder")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        row = template.make()
        for name in args.cells or cells.NAMES:
            drawing = cells.draw(row, name)
            gds = drawing.write(row, out / "gds" / f"{name}.gds")
            text = lef.abstract(row, gds, ROOT / "cells" / f"{name}.cdl", name, record.load(name),
                                f"build/gds/{name}.gds, cells/{name}.cdl and cells/{name}.toml")
            (out / "lef").mkdir(parents=True, exist_ok=True)
            (out / "lef" / f"{name}.lef").write_text(text)
            print(f"built {name}: {row.sites(drawing.width)} sites")
        (out / "lef" / "itasc_site.lef").write_text(lef.site(row, "itasc/template.py"))
    except (RuleError, LayoutError, RecordError, lef.LefError) as error:
        print(f"itasc.build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
