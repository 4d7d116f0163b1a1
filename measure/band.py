"""Band bench (band.dat, same columns as tone.dat): one tone at flo + 5 MHz, flo from --flo or
$SIGNOFF_FLO (no default). Prints gain_db, s11_db, dc_out_mv, drift_mv as defined in measure.tone;
fails (after the figures) when drift_mv > 5 mV."""
from . import cli, tone


def main(argv=None):
    """python3 -m measure.band [--dir D] [--flo F] [--t0 S] [--tw S]"""
    def body(argv):
        args = cli.parser("measure.band", __doc__, window=True).parse_args(argv)
        t0, tw = cli.window(args)
        figures = tone.analyse(cli.settled_folder(args) / "band.dat", cli.flo(args), t0, tw, rej=False)
        cli.emit(figures)
        tone.check_drift(figures)
        return 0
    return cli.run("measure.band", body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
