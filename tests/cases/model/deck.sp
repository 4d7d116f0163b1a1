test deck: a hand-runnable model deck
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/lna_core.spice
.include ../../cells/lna_decap.spice
.param vdd=1.8
.param vswv = 0.30
.include ../package.inc
XRB vsw rfin vss sky130_fd_pr__res_high_po w=1 l=20
V1 a 0 {vdd}
.end
