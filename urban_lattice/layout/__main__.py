# Layout build command

import argparse
import pathlib
import shutil
import subprocess
import sys

from ..design import DESIGN
from .array import COMPOSED, compose
from .cells import CELLS, EDGE_CELLS, draw


def magicrc():
    """Path of the kit's Magic start-up file."""
    import os
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set, so the kit's magicrc cannot be found")
    path = pathlib.Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise SystemExit(f"the kit's magicrc is missing: {path}")
    return path


def build(name, out_dir, work_dir, design=DESIGN):
    """Write one cell's Tcl, run Magic on it and return the GDS path and the DRC count."""
    if shutil.which("magic") is None:
        raise SystemExit("magic is not on PATH")
    run_dir = work_dir / name
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir.resolve() / f"{name}.gds"
    if gds.exists():
        gds.unlink()
    cell = compose(name, design) if name in COMPOSED else draw(name, design)
    script = run_dir / f"{name}.tcl"
    script.write_text(cell.script.text(gds))

    # Run Magic in batch
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script.resolve())],
        cwd=run_dir, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    (run_dir / "magic.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "wrote gds" not in result.stdout or not gds.is_file():
        raise SystemExit(f"{name}: Magic failed (exit {result.returncode}); see {run_dir / 'magic.out'}")

    # Read Magic's own DRC count of the top cell
    errors = None
    for line in result.stdout.splitlines():
        if line.startswith("magic drc:"):
            fields = line.replace("{", " ").replace("}", " ").split()[2:]
            errors = sum(int(value) for value in fields[1::2])
    if errors is None:
        raise SystemExit(f"{name}: Magic printed no DRC count; see {run_dir / 'magic.out'}")
    return gds, errors, cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urban_lattice.layout",
                                     description="Draw CCRO cells with Magic and write GDS.")
    parser.add_argument("--out", default="build/gds", help="folder for the GDS files")
    parser.add_argument("--work", default="build/layout", help="folder for the Magic runs")
    known = CELLS + EDGE_CELLS + COMPOSED
    parser.add_argument("cells", nargs="+", help=f"cells to draw: {', '.join(known)}")
    args = parser.parse_args(argv)

    unknown = [c for c in args.cells if c not in known]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; known cells are {', '.join(known)}")
    out_dir, work_dir = pathlib.Path(args.out), pathlib.Path(args.work)
    out_dir.mkdir(parents=True, exist_ok=True)
    work_dir.mkdir(parents=True, exist_ok=True)

    # Draw each cell
    failed = []
    for name in args.cells:
        gds, errors, cell = build(name, out_dir, work_dir)
        print(f"layout {name}: {cell.width:.3f} x {cell.height:.3f} um, "
              f"Magic DRC {errors} errors, {gds}", flush=True)
        if errors:
            failed.append(name)
    if failed:
        print(f"Magic DRC errors in {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
