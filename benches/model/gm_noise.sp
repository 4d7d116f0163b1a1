gm_noise model bench: lna_gm on lna_dcloop's bias, short-circuit output noise current
* The bias of gm.sp. OUT and IN each go to AC ground through a noiseless sense resistor (rsense) and a 1 F
* DC block; IN is fed VSW through 1 H. rsense is 1 mohm: at 1 ohm on IN, gm x 1 ohm (0.1) added 20 % to R_F's
* part. Bench resistors (package, the 1 ohm of VSW, IBIAS's 1 Mohm) are
* noiseless copies, so what remains is the IP's noise. Output: v(out) / rsense, with every device's part.
* Writes for model.blocks: gm_noise.raw (ASCII; 1 MHz-20 GHz, 10 a decade, V^2/Hz across rsense).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/lna_gm.spice
.include ../../cells/lna_dcloop.spice
.include ../../cells/lna_decap.spice
.param vdd=1.8
.param vswv = 0.30
.param rsense = 1m

* SUPPLIES AND BIAS (package.inc, noiseless)
VVDD   vddb   0 {vdd}
VVDDLO vddlob 0 {vdd}
LPVDD  vddb   vdd_l 1n
RPVDD  vdd_l  vdd   0.3 noisy=0
LPVDDLO vddlob vddlo_l 1n
RPVDDLO vddlo_l vddlo 0.3 noisy=0
LPVBP  vddb   vbp_l 1n
RPVBP  vbp_l  vbp   0.3 noisy=0
LPVBN  0      vbn_l 1n
RPVBN  vbn_l  vbn   0.3 noisy=0
LPVSW  vswb   vsw_l 1n
RPVSW  vsw_l  vsw   0.3 noisy=0
LPVSS  0      vss_l 0.1n
RPVSS  vss_l  vss   0.03 noisy=0
XDC vdd vddlo vss lna_decap
VVSW vswr 0 {vswv}
RVSW vswr vswb 1 noisy=0
IB   vddb ibias 200u
RIB  vddb ibias 1meg noisy=0
XL vsw ibias vgn vgp vbn vbp vdd vss lna_dcloop
XG in out vgn vgp vbn vbp vdd vss lna_gm

* SENSES
LFEED in vsw 1
RSI in si {rsense} noisy=0
CSI si 0 1
RSO out so {rsense} noisy=0
CSO so sv 1
VNIN sv 0 dc 0 ac 1

.control
set num_threads=1
set sqrnoise
noise v(out) vnin dec 10 1e6 20e9 1
setplot noise1
set filetype=ascii
write gm_noise.raw
.endc
.end
