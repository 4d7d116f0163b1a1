"""Switched-C comparison: swc_lc.dat (the LNA) and swc_sc.dat (its switched-C copy), two-tone
records as tone.dat, default flo 0.9 GHz.

  rej_lc_db, rej_sc_db     = rej_db of measure.tone in each record
  advantage_db             = rej_lc_db - rej_sc_db
  drift_lc_mv, drift_sc_mv = drift_mv of each record; fails (after the figures) above 5 mV.
"""
from . import cli, tone


def main(argv=None):
    """python3 -m measure.swc [--dir D] [--flo F] [--t0 S] [--tw S]"""
    def body(argv):
        args = cli.parser("measure.swc", __doc__, flo_default=0.9e9, window=True).parse_args(argv)
        t0, tw = cli.window(args)
        folder, flo = cli.settled_folder(args), cli.flo(args, 0.9e9)
        offsets = tone.read_offsets(folder)
        lc = tone.analyse(folder / "swc_lc.dat", flo, t0, tw, offsets)
        sc = tone.analyse(folder / "swc_sc.dat", flo, t0, tw, offsets)
        figures = {"rej_lc_db": lc["rej_db"], "rej_sc_db": sc["rej_db"],
                   "advantage_db": lc["rej_db"] - sc["rej_db"],
                   "drift_lc_mv": lc["drift_mv"], "drift_sc_mv": sc["drift_mv"]}
        cli.emit(figures)
        tone.check_drift(figures)
        return 0
    return cli.run("measure.swc", body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
