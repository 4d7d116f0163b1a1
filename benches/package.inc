* Package of the IP's supply and bias pins: board nodes vddb, vddlob and vswb (set by the deck), IP pins
* vdd, vddlo, vbp, vbn, vsw and vss. One bond wire and lead per pin (1 nH, 0.3 ohm); VSS
* reaches the board through the exposed paddle, ten down-bonds in parallel.
LPVDD   vddb   vdd_l   1n
RPVDD   vdd_l  vdd     0.3
LPVDDLO vddlob vddlo_l 1n
RPVDDLO vddlo_l vddlo  0.3
LPVBP   vddb   vbp_l   1n
RPVBP   vbp_l  vbp     0.3
LPVBN   0      vbn_l   1n
RPVBN   vbn_l  vbn     0.3
LPVSW   vswb   vsw_l   1n
RPVSW   vsw_l  vsw     0.3
LPVSS   0      vss_l   0.1n
RPVSS   vss_l  vss     0.03
