"""Command-line plumbing shared by the measure modules: the data folder, the LO frequency, the
window options, figure output and one-line failures."""
import argparse
import math
import os
import sys
from pathlib import Path

from .wrdata import MeasureError


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(f"bad arguments: {message}")


def parser(prog, doc, flo_default=None, window=False):
    """An argument parser with --dir, --flo and, for tone records, --t0 and --tw (seconds)."""
    p = _Parser(prog=f"python3 -m {prog}", description=doc.split("\n\n")[0])
    p.add_argument("--dir", help="folder of the data files (default: $SIGNOFF_DIR)")
    default = f"{flo_default:g} Hz" if flo_default else "none, one must be given"
    p.add_argument("--flo", help=f"LO frequency in Hz (else $SIGNOFF_FLO, else {default})")
    if window:
        p.add_argument("--t0", default="100e-9", help="window start, s (default 100e-9)")
        p.add_argument("--tw", default="200e-9", help="window length, s (default 200e-9)")
    return p


def number(text, what):
    """A finite float from text, or a failure naming `what`."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is {value}")
    return value


def folder(args):
    """The data folder: --dir, else $SIGNOFF_DIR; it must exist."""
    name = args.dir or os.environ.get("SIGNOFF_DIR")
    if not name:
        raise MeasureError("no data folder: set SIGNOFF_DIR or give --dir")
    path = Path(name)
    if not path.is_dir():
        raise MeasureError(f"data folder {name} does not exist")
    return path


OP_FALLBACK = "Transient op started"   # ngspice's words when the DC operating point failed


def settled_folder(args):
    """The data folder of a whole-LNA run, after checking ngspice's log there (run.log): a run whose
    operating point fell back to a transient one started from an unsettled bias, so it fails (DR6),
    and so does a folder with no log to check."""
    path = folder(args)
    log = path / "run.log"
    if not log.is_file():
        raise MeasureError(f"no ngspice log {log} to check the operating point")
    if OP_FALLBACK in log.read_text(errors="replace"):
        raise MeasureError("the operating point fell back to a transient one: the bias is not settled (DR6)")
    return path


def flo(args, default=None):
    """The LO frequency in Hz: --flo, else $SIGNOFF_FLO, else `default`; positive and finite."""
    text = args.flo if args.flo is not None else os.environ.get("SIGNOFF_FLO")
    if text is None or text == "":
        if default is None:
            raise MeasureError("no LO frequency: set SIGNOFF_FLO or give --flo")
        return default
    value = number(text, "LO frequency")
    if value <= 0:
        raise MeasureError(f"LO frequency {value} is not positive")
    return value


def window(args):
    """The measurement window (t0, tw) in seconds from --t0 and --tw."""
    return number(args.t0, "--t0"), number(args.tw, "--tw")


def emit(figures):
    """Print each figure as `name = number`; fail first, printing nothing, if any is not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def run(prog, body, argv=None):
    """Run body(argv) -> exit code; a MeasureError (or any error) becomes one stderr line and exit 1."""
    try:
        return body(sys.argv[1:] if argv is None else argv)
    except MeasureError as err:
        print(f"{prog}: {err}", file=sys.stderr)
    except Exception as err:  # a bug must still fail with one line, never print a figure
        print(f"{prog}: internal error: {type(err).__name__}: {err}", file=sys.stderr)
    return 1
