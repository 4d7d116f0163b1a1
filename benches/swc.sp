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
* two -40 dBm tones (EMF peak 6.325 mV each); the offsets go to measure.swc through tones.txt
.param foff_sig = 5e6
.param foff_rej = -40e6
.csparam foff_sig = {foff_sig}
.csparam foff_rej = {foff_rej}
VSIG src1 0 dc 0 sin(0 6.325m {flo+foff_sig} {trf})
VREJ src src1 dc 0 sin(0 6.325m {flo+foff_rej} {trf})
.tran 5p 300n 100n 5p
.control
set num_threads=1
.include lna_start.inc
run
set wrfile = swc_lc.dat
.include lna_wrdata.inc
echo "foff_sig = $&const.foff_sig" > tones.txt
echo "foff_rej = $&const.foff_rej" >> tones.txt
alterparam lpkg = 1p
alterparam rpkg = 1m
reset
run
set wrfile = swc_sc.dat
.include lna_wrdata.inc
.endc
.end
