kulan-notch band bench: whole LNA at f_LO = 0.7 and 1.0 GHz, -40 dBm tone at f_LO+5 MHz, supply power
* Figures: gain_db (python3 -m measure.band), power_mw (here: mean power drawn from the two board supplies over the window).
* flo is set by the rows' `at` (0.7e9, 1.0e9); the default below serves hand runs.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* hand runs only: signoff replaces the models and sets vdd, temperature, corner and flo itself
.param vdd = 1.8
.param flo = 1.0e9
.include ../cells/kulan_notch.spice
.include lna_bench.inc
.include lna_settled.inc
* -40 dBm available from 50 ohm: EMF peak 6.325 mV; the offset goes to measure.band through tones.txt
.param foff_sig = 5e6
.csparam foff_sig = {foff_sig}
VSIG src 0 dc 0 sin(0 6.325m {flo+foff_sig} {trf})
.save v(vddb)
.tran 5p 300n 100n 5p
.control
set num_threads=1
.include lna_start.inc
run
set wrfile = band.dat
.include lna_wrdata.inc
echo "foff_sig = $&const.foff_sig" > tones.txt
meas tran band_ivdd avg i(vvdd) from=100n to=300n
meas tran band_ivddlo avg i(vvddlo) from=100n to=300n
meas tran band_vdd avg v(vddb) from=100n to=300n
let power_mw = -(band_ivdd + band_ivddlo) * band_vdd * 1e3
print power_mw
.endc
.end
