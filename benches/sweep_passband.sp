kulan-notch passband sweep: whole LNA, f_LO 0.9 GHz, twelve -50 dBm tones at 5 to 60 MHz on one side of f_LO
* Figures (python3 -m measure.sweep passband --t0 100e-9): gain_<m|p><offset>_db for each tone, drift_mv.
* As in the tone bench: from the settled bias the LO starts in order with the tones (trf = 0), and the FFT
* window is 100-300 ns.
* side = -1 puts the tones at f_LO-5 ... f_LO-60 MHz, side = +1 at f_LO+5 ... f_LO+60 MHz. One side a run, so
* that no tone sits on the image (f_LO - offset) of another.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* hand runs only: signoff replaces the models and sets vdd, temperature and corner itself
.param vdd = 1.8
.include ../cells/kulan_notch.spice
.param flo = 0.9e9
.include lna_bench.inc
.include lna_settled.inc
.param side = -1

* TONES
* -50 dBm available each (EMF peak 2 mV): 10 dB below the tone bench, which lowers the third-order products
* of the twelve tones (they land on the same 5 MHz grid) by 20 dB against the tones. Schroeder phases
* (-15 k(k-1) degrees) keep the crest of the sum low.
.param vtone = 2m
V1  src  pb1  dc 0 sin(0 {vtone} {flo+side*5e6} {trf} 0 0)
V2  pb1  pb2  dc 0 sin(0 {vtone} {flo+side*10e6} {trf} 0 -30)
V3  pb2  pb3  dc 0 sin(0 {vtone} {flo+side*15e6} {trf} 0 -90)
V4  pb3  pb4  dc 0 sin(0 {vtone} {flo+side*20e6} {trf} 0 -180)
V5  pb4  pb5  dc 0 sin(0 {vtone} {flo+side*25e6} {trf} 0 -300)
V6  pb5  pb6  dc 0 sin(0 {vtone} {flo+side*30e6} {trf} 0 -450)
V7  pb6  pb7  dc 0 sin(0 {vtone} {flo+side*35e6} {trf} 0 -630)
V8  pb7  pb8  dc 0 sin(0 {vtone} {flo+side*40e6} {trf} 0 -840)
V9  pb8  pb9  dc 0 sin(0 {vtone} {flo+side*45e6} {trf} 0 -1080)
V10 pb9  pb10 dc 0 sin(0 {vtone} {flo+side*50e6} {trf} 0 -1350)
V11 pb10 pb11 dc 0 sin(0 {vtone} {flo+side*55e6} {trf} 0 -1650)
V12 pb11 0    dc 0 sin(0 {vtone} {flo+side*60e6} {trf} 0 -1980)

.tran 5p 300n 100n 5p
.control
set num_threads=1
.include lna_start.inc
run
set wrfile = passband.dat
.include lna_wrdata.inc
.endc
.end
