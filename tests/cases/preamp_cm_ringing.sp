common-mode settling measurement on a known ringing
* Both outputs follow base + step * (1 - exp(-rate t) cos(2 pi freq t)) from 55 ns and fall back the same
* way from 75 ns, with their own rate and frequency for each edge.
.param base=1.0 step=0.014
.param on_rate=1e9 on_freq=300e6 off_rate=1e9 off_freq=300e6
boutp outp 0 v={base} + {step} * (u(time - 55n) * (1 - exp(-{on_rate} * (time - 55n)) * cos(2 * pi * {on_freq} * (time - 55n)))
+ - u(time - 75n) * (1 - exp(-{off_rate} * (time - 75n)) * cos(2 * pi * {off_freq} * (time - 75n))))
routp outp 0 1k
eoutn outn 0 outp 0 1
routn outn 0 1k

.control
set num_threads=1
tran 10p 95n
* measurement lines of the bench
.endc
.end
