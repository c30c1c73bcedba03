Sawtooth, stroke phase and RC filter for the raw reader tests

* SAWTOOTH
* Slow rise over 1.35 us and a 20 ns fall, 23 mV peak to peak around -1.2 V, period 1.37 us
vsaw saw 0 pulse(-1.2115 -1.1885 0 1.35u 20n 0 1.37u)
vsense saw load 0
rload load 0 1k

* STROKE PHASE
vphase phase 0 pulse(0 1.8 1.345u 1n 1n 8n 1.37u)

* RC FILTER
* Corner at 1/(2 pi 1k 1n), about 159 kHz
vin in 0 dc 0 ac 1
rfilter in out 1k
cfilter out 0 1n

.control
tran 50n 2.74u
set filetype=binary
write tests/cases/sawtooth.raw v(saw) v(phase) i(vsense)
set filetype=ascii
write tests/cases/sawtooth_ascii.raw v(saw) v(phase) i(vsense)

ac dec 4 1k 1meg
set filetype=binary
write tests/cases/rc_ac.raw v(out)
set filetype=ascii
write tests/cases/rc_ac_ascii.raw v(out)
.endc

.end
