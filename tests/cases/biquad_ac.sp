Analytic biquad for the measurement tests
* Series RLC low-pass, f0 = 1/(2 pi sqrt(L C)) = 1.000 MHz, Q = sqrt(L/C)/R = 0.72,
* then a buffered RC pole at 8 MHz. Ideal elements: this is a test input, not the IP.
Vin in 0 dc 0 ac 1
R1 in a 221.049
L1 a b 25.3303u
C1 b 0 1n
E1 c 0 b 0 1
R2 c d 1k
C2 d 0 19.8944p
.control
set num_threads=1
ac dec 50 1k 100meg
write biquad_ac.raw v(d)
.endc
.end
