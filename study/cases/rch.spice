channel resistance of M1 against rst
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {process}
.temp {temp}
Vant vant 0 0.8
Vpix pix 0 0.801
Vrst rst 0 1.8
XM1 pix rst vant 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
.control
dc vrst 0.6 1.8 0.1
let rch = 1e-3/(-i(vpix))
let tau = rch*8e-12
print v(rst) rch tau
.endc
.end
