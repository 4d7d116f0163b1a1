"""Band bench (band.dat, same columns as tone.dat): one tone at flo + 5 MHz, flo from --flo or
$SIGNOFF_FLO (no default). Prints gain_db, s11_db, dc_out_mv, drift_mv as defined in measure.tone, and
the supply power split from the deck's own measures in ngspice's log (run.log), over the same window:

  power_gm_mw = -band_ivdd   x band_vdd x 1e3   (VDD pin: the Gm and its bias loop)
  power_lo_mw = -band_ivddlo x band_vdd x 1e3   (VDDLO pin: the LO generator and the last buffers)

Their sum is the deck's power_mw, which the deck prints itself. Fails if the log lacks one of the three
measures or holds it twice, and (after the figures) when drift_mv > 5 mV."""
import re

from . import cli, tone
from .wrdata import MeasureError

MEASURES = ("band_ivdd", "band_ivddlo", "band_vdd")


def supplies(log):
    """{measure: value} of band_ivdd, band_ivddlo and band_vdd from ngspice's log text
    (`band_ivdd           =  -2.1e-02 from=  2.0e-07 to=  4.0e-07`)."""
    out = {}
    for name in MEASURES:
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", log)
        if len(found) != 1:
            raise MeasureError(f"run.log: measure {name} {'missing' if not found else 'appears twice'}")
        out[name] = cli.number(found[0], name)
    return out


def power_split(log):
    """(power_gm_mw, power_lo_mw) from ngspice's log text."""
    m = supplies(log)
    return -m["band_ivdd"] * m["band_vdd"] * 1e3, -m["band_ivddlo"] * m["band_vdd"] * 1e3


def main(argv=None):
    """python3 -m measure.band [--dir D] [--flo F] [--t0 S] [--tw S]"""
    def body(argv):
        args = cli.parser("measure.band", __doc__, window=True).parse_args(argv)
        t0, tw = cli.window(args)
        folder = cli.settled_folder(args)
        figures = tone.analyse(folder / "band.dat", cli.flo(args), t0, tw,
                               tone.read_offsets(folder, ("foff_sig",)), rej=False)
        figures["power_gm_mw"], figures["power_lo_mw"] = power_split(
            (folder / "run.log").read_text(errors="replace"))
        cli.emit(figures)
        tone.check_drift(figures)
        return 0
    return cli.run("measure.band", body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
