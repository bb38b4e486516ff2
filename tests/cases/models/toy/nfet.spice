* toy n-channel device
.subckt toy_nfet d g s b
.param w=1 l=0.15
m0 d g s b toy_nmos w={w} l={l}
.model toy_nmos.0 nmos level=1 vto=toy_vth
.ends toy_nfet
