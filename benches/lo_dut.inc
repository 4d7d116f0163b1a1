* The circuit of the lo and lo_stop benches: lna_logen, lna_core, lna_bbnet and lna_decap, with RFIN and
* RFOUT held at VSW through 50 ohm (no RF) and the package inductors on LSHk as in lna_bench.inc. The deck
* supplies the board rail vddb and clk2x. Here the IP's LO supply pin is node vdd (the lo records' vdd
* column) and its Gm supply pin, which only the decoupling loads, is vddg.
.param vswv = 0.30
VSW vsw 0 {vswv}
RIN rfin vsw 50
ROUT rfout vsw 50

* PACKAGE
LPVDDLO vddb vdd_l 1n
RPVDDLO vdd_l vdd 0.3
LPVDD vddb vddg_l 1n
RPVDD vddg_l vddg 0.3
LPVSS 0 vss_l 0.1n
RPVSS vss_l vss 0.03

XLOG clk2x lo0 lo1 lo2 lo3 vdd vss lna_logen
XCORE rfin rfout bbl0 bbl1 bbl2 bbl3 bbr0 bbr1 bbr2 bbr3 lo0 lo1 lo2 lo3 vdd vss lna_core
XBB bbl0 bbl1 bbl2 bbl3 bbr0 bbr1 bbr2 bbr3 lsh0 lsh1 lsh2 lsh3 vss lna_bbnet
XDC vddg vdd vss lna_decap
CWLO0 lo0 vss 40f
CWLO1 lo1 vss 40f
CWLO2 lo2 vss 40f
CWLO3 lo3 vss 40f
LSH0 lsh0 lr0 396n
RSH0 lr0 0 4.976
LSH1 lsh1 lr1 396n
RSH1 lr1 0 4.976
LSH2 lsh2 lr2 396n
RSH2 lr2 0 4.976
LSH3 lsh3 lr3 396n
RSH3 lr3 0 4.976
