# Design notes

Each design failure met on the way, with its cause and fix. "Behavioural" means the ngspice study with ideal
switches and a linear Gm (scratch decks, not in the repository); "schematic" means the transistor netlists in
`cells/` with the bench in `benches/`.

## 1. No input match from the N-path alone (behavioural)
Seen: with the Gm as a plain transconductor, the in-band input impedance at f_LO+5 MHz was 31-j64 ohm and S11
-3.8 dB against the -8 dB row. Cause: in band, the baseband capacitors look open (the Miller-multiplied C_S
holds each path), so RFIN sees only the up-converted baseband reactance and the 4-path harmonic shunt, whose
resistance is several times the source's. Fix: a shunt-feedback resistor R_F (about 270 ohm) from RFOUT to
RFIN inside lna_gm: Z_in ~ (R_F + R_L)/(1 + gm R_L) ~ 45-j16 ohm, S11 -13 to -15 dB, at about 1-3 dB of gain.
R_RFIN is 50 ohm: a higher R_RFIN raised the input-side rejection but left S11 at -6 to -8 dB.

## 2. The notch at f_LO-40 MHz short of its budget with the inductor in series (behavioural)
Seen: at f_LO-40 MHz, Z_RF,i = 5.8-j7.6 ohm and rejection 21.9 dB at nominal values with ideal 3/6 ohm
switches, under the 24 dB design target. Cause: with the package inductor in series with C_SH1, only C_S (in
series with C_SH2) holds each BBLk at the RF offsets away from 40 MHz, and the 4-path sum of the baseband
impedance at f - m f_LO adds a capacitive term (second plan review, case 1). Fix: C_P = 20 pF from each BBLk to
VSS in lna_bbnet (counted in the passband budget): Z_RF,i = 4.2-j2.1 ohm, rejection 26.3 dB at nominal values.
