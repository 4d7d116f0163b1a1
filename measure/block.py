"""Blocker bench: block_ref.dat (the tone at flo + 5 MHz alone) and block_blk.dat (the same with a
large blocker at flo - 40 MHz), columns as tone.dat, default flo 0.9 GHz.

  gain_ref_db, gain_blk_db = gain_db of measure.tone at f_sig in each record
  gain_drop_db             = gain_ref_db - gain_blk_db
  drift_ref_mv, drift_blk_mv = drift_mv of each record; fails (after the figures) above 5 mV.
"""
from . import cli, tone


def main(argv=None):
    """python3 -m measure.block [--dir D] [--flo F] [--t0 S] [--tw S]"""
    def body(argv):
        args = cli.parser("measure.block", __doc__, flo_default=0.9e9, window=True).parse_args(argv)
        t0, tw = cli.window(args)
        folder, flo = cli.settled_folder(args), cli.flo(args, 0.9e9)
        offsets = tone.read_offsets(folder, ("foff_sig",))
        ref = tone.analyse(folder / "block_ref.dat", flo, t0, tw, offsets, rej=False)
        blk = tone.analyse(folder / "block_blk.dat", flo, t0, tw, offsets, rej=False)
        figures = {"gain_ref_db": ref["gain_db"], "gain_blk_db": blk["gain_db"],
                   "gain_drop_db": ref["gain_db"] - blk["gain_db"],
                   "drift_ref_mv": ref["drift_mv"], "drift_blk_mv": blk["drift_mv"]}
        cli.emit(figures)
        tone.check_drift(figures)
        return 0
    return cli.run("measure.block", body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
