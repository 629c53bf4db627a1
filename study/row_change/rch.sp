channel resistance of M1 against rst
@corner@
.option gmin=1e-15
Vant vant 0 0.8
Vpix pix 0 0.8001
Vrst rst 0 1.8
XM1 pix rst vant 0 sky130_fd_pr__nfet_01v8 W=@w@ L=@l@ nf=1 m=1
.control
set num_threads=1
dc Vrst 1.2 1.8 0.05
let rch = 1e-4 / (-i(Vpix))
meas dc rch_dump find rch at=1.8
meas dc rch_integrate find rch at=1.3
.endc
.end
