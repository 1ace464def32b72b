import argparse
import importlib.util
import sys
from pathlib import Path

from resolve_row.layout import magic
from resolve_row.layout.compiler import Compiler
from resolve_row.layout.errors import LayoutError


def load_stick(path):
    spec = importlib.util.spec_from_file_location(f"stick_{path.parent.name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not hasattr(module, "STICK"):
        raise LayoutError(f"{path} defines no STICK")
    return module.STICK


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m resolve_row.layout")
    parser.add_argument("cell")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--out", help="the .mag to write")
    parser.add_argument("--place", action="store_true", help="place the columns only and print the width")
    parser.add_argument("--stick", help="stick file, default CELLS/CELL/layout.py")
    args = parser.parse_args(argv)
    if not args.place and not args.out:
        parser.error("--out is needed unless --place is given")

    folder = Path(args.cells) / args.cell
    try:
        stick = load_stick(Path(args.stick) if args.stick else folder / "layout.py")
        compiler = Compiler(stick, folder / f"{args.cell}.cdl")
        compiled = compiler.place() if args.place else compiler.compile()
    except (LayoutError, ValueError, OSError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    if not args.place:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        magic.write(compiled, args.out)
    width = compiled.placement.width
    print(f"{args.cell}: {width:.2f} um, {round(width / compiled.rules['template']['site'])} sites")
    return 0


if __name__ == "__main__":
    sys.exit(main())
