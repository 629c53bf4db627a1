two-pole loop through Tian's probe, fixture of tests/test_loop_gain.py
* Loop gain gm1 R1 gm2 (R2 || Rin), 1000, with poles at R1 C1 (1 kHz) and
* (R2 || Rin) C2 (1 MHz). Rin loads the break, so the voltage ratio alone reads
* twice the loop gain.
Vprobe load driver dc 0 ac 1
Iprobe 0 driver dc 0 ac 0
Rin load 0 2meg
G1 first 0 load 0 1m
R1 first 0 1meg
C1 first 0 159.1549p
G2 0 driver first 0 1u
R2 driver 0 2meg
C2 driver 0 0.1591549p
.control
set num_threads=1
ac dec 50 1 100meg
alter @Vprobe[acmag]=0
alter @Iprobe[acmag]=1
ac dec 50 1 100meg
let driver = ac1.v(driver)
let load = ac1.v(load)
let probe_current = ac2.i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata two_pole.txt driver load probe_current
.endc
.end
