* Known start-up for measure.startup: a 1 us supply ramp to 1.8 V feeds a divider to 0.36 V
* (vsw = 0.35 V, so final_mv = +10) through R = 1 k, C = 1 nF (tau = T1 = 1 us). By hand, after the
* ramp: vout - 0.36 = -0.36 (tau/T1) (exp(T1/tau) - 1) exp(-t/tau) = -0.6186 exp(-t/1us) V, which
* reaches -10 mV at t = ln(61.86) us = 4.125 us. The op uses the DC value of Vdd (1.8 V).
Vdd vdd 0 dc 1.8 pwl(0 0 1u 1.8)
Vsw vsw 0 0.35
E1 div 0 vdd 0 0.2
R1 div vout 1k
C1 vout 0 1n
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let vout = v(vout)
let vsw = v(vsw)
wrdata startup_op.dat vout vsw
tran 50n 10u 0 50n
let vout = v(vout)
let vdd = v(vdd)
wrdata startup.dat vdd vout
.endc
.end
