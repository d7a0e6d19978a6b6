* LO gate stand-in whose Q mixer has no glon net
.subckt gate_pair p n
rp p glop 1
rn n glon 1
rlp glop 0 1meg
rln glon 0 1meg
.ends gate_pair

.subckt cerqmix_stub ip in qp qn b
xgi ip in gate_pair
xgq qp qn gate_half
rb b vblo 1
rlb vblo 0 1meg
.ends cerqmix_stub

xdut ip in qp qn b cerqmix_stub
vb b 0 1.28

.subckt gate_half p n
rp p glop 1
rlp glop 0 1meg
rn n 0 1meg
.ends gate_half

vip ip 0 pwl(0 1.28 0.1n 1.28 0.2n 1.70 1.1n 1.40 50n 1.40)
vin in 0 pwl(0 1.28 0.1n 1.28 0.2n 0.20 1.1n 1.20 50n 1.20)
vqp qp 0 pwl(0 1.28 0.3n 1.28 0.4n 1.60 1.3n 1.40 50n 1.40)
vqn qn 0 pwl(0 1.28 0.3n 1.28 0.4n 1.93 1.3n 1.30 50n 1.30)
