kulan-notch match noise: the bench's lossy pi between a noiseless 50 ohm source and a noiseless 44 ohm || 5.6 pF load
* The element lines of the match and the output side are those of benches/lna_bench.inc (RS, VPORT, CB, RCB,
* CM, RCM, LM, RLM; CPADO, CDC, RLOAD); the load at RFIN stands for RFIN in band (about 44 ohm || 5.6 pF), and
* an ideal 20 mS transconductor (GM) drives RFOUT from RFIN in place of the IP. RS, RLD and RLOAD have
* noisy=0, so onoise_spectrum is the three loss resistors' noise alone. Output noise at RFIN (rfin.dat), at
* the port (port.dat) and at the load (load.dat), with each loss resistor's own part (pts_per_summary 1),
* 0.5-4.5 GHz in 0.1 GHz steps, 27 C.
* Run: ngspice -b match_noise.sp (tests/test_model_match_noise.py runs it in a temporary folder).
.temp 27
.options tnom=27
VSRC  src 0 dc 0 ac 1
RS    src port 50 noisy=0
VPORT port pin dc 0
CB    pin cbr 100p
RCB   cbr mnet {1/(2*3.14159265*0.9e9*100p*100)}
CM    mnet cmr {cmatch}
RCM   cmr 0 {1/(2*3.14159265*0.9e9*cmatch*100)}
LM    mnet lmr {lmatch}
RLM   lmr rfin {2*3.14159265*0.9e9*lmatch/30}
.param cmatch = 4.3p
.param lmatch = 8.2n
* the load
RLD   rfin 0 44 noisy=0
CLD   rfin 0 5.6p
* the output side: RFIN's voltage through 20 mS into the bench's pad, DC block and 50 ohm load
GM    rfout 0 rfin 0 20m
CPADO rfout 0 0.2p
CDC   rfout load 100p
RLOAD load 0 50 noisy=0
* RFOUT's DC path for the operating point: 1 Gohm, 5e-8 of the 50 ohm it loads
RDC   rfout 0 1e9 noisy=0
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(rfin) VSRC lin 41 0.5e9 4.5e9 1
setplot noise1
wrdata rfin.dat onoise_spectrum onoise_rcb onoise_rcm onoise_rlm
destroy all
noise v(port) VSRC lin 41 0.5e9 4.5e9 1
setplot noise1
wrdata port.dat onoise_spectrum onoise_rcb onoise_rcm onoise_rlm
destroy all
noise v(load) VSRC lin 41 0.5e9 4.5e9 1
setplot noise1
wrdata load.dat onoise_spectrum onoise_rcb onoise_rcm onoise_rlm
.endc
.end
