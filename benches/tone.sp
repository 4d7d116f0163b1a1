kulan-notch tone bench: whole LNA, f_LO 0.9 GHz, -40 dBm tones at f_LO+5 MHz and f_LO-40 MHz
* Figures (python3 -m measure.tone): gain_db, rej_db, s11_db, dc_out_mv, drift_mv, and the LO's power at each of its
* harmonics up to 12.75 GHz into the source and the load (lo_emission_flo_dbm, lo_emission_dbm, emis_*).
* From the settled bias the LO starts in order and the tones start with it (trf = 0); after their 100 ns of
* settling comes the 200 ns window of the coherent FFT (5 MHz bins), 100-300 ns.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* hand runs only: signoff replaces the models and sets vdd, temperature and corner itself
.param vdd = 1.8
.include ../cells/kulan_notch.spice
.param flo = 0.9e9
.include lna_bench.inc
.include lna_settled.inc
* -40 dBm available from 50 ohm: EMF peak = sqrt(8 x 50 ohm x 0.1 uW) = 6.325 mV, one source per tone
* The offsets go to measure.tone through tones.txt.
.param vtone = 6.325m
.param foff_sig = 5e6
.param foff_rej = -40e6
.csparam foff_sig = {foff_sig}
.csparam foff_rej = {foff_rej}
VSIG src1 0 dc 0 sin(0 {vtone} {flo+foff_sig} {trf})
VREJ src src1 dc 0 sin(0 {vtone} {flo+foff_rej} {trf})
.tran 5p 300n 100n 5p
.control
set num_threads=1
.include lna_start.inc
run
set wrfile = tone.dat
.include lna_wrdata.inc
echo "foff_sig = $&const.foff_sig" > tones.txt
echo "foff_rej = $&const.foff_rej" >> tones.txt
.endc
.end
