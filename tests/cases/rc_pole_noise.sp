* the white noise of one resistor behind one RC pole of 41.9 kHz, for the model's corner test
r1 line 0 40k
c1 line 0 95p
vin in 0 dc 0 ac 1
rin in 0 1k noisy=0
.options temp=27
.control
set num_threads=1
noise v(line) vin dec 10 1e3 1.0001e6 1
setplot previous
write rc_pole_noise.raw
.endc
.end
