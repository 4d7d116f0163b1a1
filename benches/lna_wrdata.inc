* Control lines shared by the whole-LNA decks: after a transient, write the record that measure/ reads
* (the columns of measure.tone) into the file named by the variable wrfile, on a uniform 5 ps grid.
linearize
let src = v(src)
let port = v(port)
let iport = i(vport)
let load = v(load)
let vsw = v(vsw)
let dc_rfin = v(rfin)
let dc_rfout = v(rfout)
let dc_bbl0 = v(xdut.bbl0)
let dc_bbl1 = v(xdut.bbl1)
let dc_bbl2 = v(xdut.bbl2)
let dc_bbl3 = v(xdut.bbl3)
let dc_bbr0 = v(xdut.bbr0)
let dc_bbr1 = v(xdut.bbr1)
let dc_bbr2 = v(xdut.bbr2)
let dc_bbr3 = v(xdut.bbr3)
set wr_vecnames
set wr_singlescale
wrdata {$wrfile} src port iport load vsw dc_rfin dc_rfout dc_bbl0 dc_bbl1 dc_bbl2 dc_bbl3 dc_bbr0 dc_bbr1 dc_bbr2 dc_bbr3
