* The circuit of the lo and lo_stop benches: lna_logen, lna_core and lna_bbnet, with RFIN and RFOUT held at
* VSW = 0.35 V through 50 ohm (no RF) and the package inductors on LSHk (396 nH, Q 20 at 40 MHz: 4.976 ohm),
* as in lna_bench.inc. The deck supplies vdd and clk2x.
VSW vsw 0 0.35
RIN rfin vsw 50
ROUT rfout vsw 50

XLOG clk2x lo0 lo1 lo2 lo3 vdd 0 lna_logen
XCORE rfin rfout bbl0 bbl1 bbl2 bbl3 bbr0 bbr1 bbr2 bbr3 lo0 lo1 lo2 lo3 vdd 0 lna_core
XBB bbl0 bbl1 bbl2 bbl3 bbr0 bbr1 bbr2 bbr3 lsh0 lsh1 lsh2 lsh3 0 lna_bbnet
LSH0 lsh0 lr0 396n
RSH0 lr0 0 4.976
LSH1 lsh1 lr1 396n
RSH1 lr1 0 4.976
LSH2 lsh2 lr2 396n
RSH2 lr2 0 4.976
LSH3 lsh3 lr3 396n
RSH3 lr3 0 4.976
