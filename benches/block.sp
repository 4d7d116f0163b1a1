kulan-notch block bench: in-band gain without and with a -5 dBm blocker at f_LO-40 MHz, f_LO 0.9 GHz
* Figure: gain_drop_db (python3 -m measure.block) = gain at f_LO+5 MHz alone less gain with the blocker.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* hand runs only: signoff replaces the models and sets vdd, temperature and corner itself
.param vdd = 1.8
.param flo = 0.9e9
.include ../cells/kulan_notch.spice
.include lna_bench.inc
.include lna_settled.inc
* -40 dBm signal (EMF peak 6.325 mV); blocker -5 dBm available: EMF peak sqrt(8 x 50 x 0.316 mW) = 0.3557 V
* the signal's offset goes to measure.block through tones.txt
.param vblk = 0
.param foff_sig = 5e6
.param foff_blk = -40e6
.csparam foff_sig = {foff_sig}
VSIG src1 0 dc 0 sin(0 6.325m {flo+foff_sig} {trf})
VBLK src src1 dc 0 sin(0 {vblk} {flo+foff_blk} {trf})
.tran 5p 300n 100n 5p
.control
set num_threads=1
.include lna_start.inc
run
set wrfile = block_ref.dat
.include lna_wrdata.inc
echo "foff_sig = $&const.foff_sig" > tones.txt
alterparam vblk = 0.3557
reset
run
set wrfile = block_blk.dat
.include lna_wrdata.inc
.endc
.end
