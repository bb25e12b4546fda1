two-pole loop with a Tian probe
* Forward gain 1000 with a pole at 1.59 Hz, then 50 with a pole at 318 kHz, inverted once more so
* that the loop feeds back negatively. The 100 kOhm load on x is half the second stage's output
* resistance, and the probe sits between x and the driving node y.
g1 n1 0 x 0 1m
r1 n1 0 1meg
c1 n1 0 100n
g2 0 y n1 0 1m
r2 y 0 100k
c2 y 0 10p
vprobe x y dc 0 ac 1
iprobe 0 y dc 0 ac 0
rload x 0 100k

.control
set num_threads=1
set filetype=binary
ac dec 20 0.1 100meg
write loop_twopole_voltage.raw v(x) v(y) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 0.1 100meg
write loop_twopole_current.raw v(x) v(y) i(vprobe)
.endc
.end
