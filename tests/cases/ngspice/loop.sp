* Known loop for measure.loop: RR = 1000 / ((1 + s/p1)(1 + s/p2)), p1 = 1 kHz, p2 = 1 MHz (ideal
* parts are fine here: this is a test stimulus, not a cell). By hand: |RR| = 1 at f^2 = x with
* x^2/(p1 p2)^2 + x (1/p1^2 + 1/p2^2) + 1 - 1000^2 = 0  ->  ugf = 786.2 kHz,
* pm = 180 - atan(786.2/1) - atan(0.7862) = 180 - 89.927 - 38.173 = 51.90 deg.
Vin in 0 dc 0 ac 1
E1 a 0 in 0 1000
R1 a b 1k
C1 b 0 159.1549n
E2 c 0 b 0 1
R2 c d 1k
C2 d 0 159.1549p
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 20 10 100meg
let re = real(v(d))
let im = imag(v(d))
wrdata loop.dat re im
.endc
.end
