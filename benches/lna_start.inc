* The settled start of the RF decks (tone, band, block, swc, the passband sweep): .control lines, included
* before a deck's first run. An operating point is solved first and its RFIN and RFOUT become the start of
* the transient (vst_in, vst_out in lna_settled.inc's .ic), so that each mismatch sample starts from its
* own offset (the main Gm's current against its replica's, through R_F and RB) instead of VSW. Later runs of the
* same deck (after its own alterparam and reset) keep these values: the blocker and the switched-C copy
* move no DC.
op
let vst_rfin = v(rfin)
let vst_rfout = v(rfout)
echo "start: RFIN $&vst_rfin V, RFOUT $&vst_rfout V (operating point, LO at rest)"
alterparam vst_in = $&vst_rfin
alterparam vst_out = $&vst_rfout
reset
