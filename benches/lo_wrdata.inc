* Control lines shared by the cases of the lo and lo_mm benches: write the eight switch-gate voltages (the columns of
* measure.lo) of the last transient into the file named by the variable wrfile.
let gl0 = v(xcore.gl0)
let gl1 = v(xcore.gl1)
let gl2 = v(xcore.gl2)
let gl3 = v(xcore.gl3)
let gr0 = v(xcore.gr0)
let gr1 = v(xcore.gr1)
let gr2 = v(xcore.gr2)
let gr3 = v(xcore.gr3)
set wr_vecnames
set wr_singlescale
wrdata {$wrfile} vdd gl0 gl1 gl2 gl3 gr0 gr1 gr2 gr3
