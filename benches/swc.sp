kulan-notch swc bench: the tone stimulus on the switched-LC LNA and on its switched-C copy, f_LO 0.9 GHz
* Figure: advantage_db (python3 -m measure.swc) = rejection of the LNA less that of the copy, which has
* every capacitor and the package inductors shorted (lpkg, rpkg to a short).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* hand runs only: signoff replaces the models and sets vdd, temperature and corner itself
.param vdd = 1.8
.param flo = 0.9e9
.include ../cells/kulan_notch.spice
.include lna_bench.inc
.include lna_settled.inc
* two -40 dBm tones (EMF peak 6.325 mV each)
VSIG src1 0 dc 0 sin(0 6.325m {flo+5e6} {trf})
VREJ src src1 dc 0 sin(0 6.325m {flo-40e6} {trf})
.tran 5p 400n 200n 5p
.control
set num_threads=1
run
set wrfile = swc_lc.dat
.include lna_wrdata.inc
alterparam lpkg = 1p
alterparam rpkg = 1m
reset
run
set wrfile = swc_sc.dat
.include lna_wrdata.inc
.endc
.end
