* kit device stand-ins, sizes in um

* a low dsub keeps some drain-induced threshold shift at L=16, so that the
* drain and source wiring of a probe device shows in its vth
.model fake_pmos pmos level=8 version=3.3.0 vth0=-1.0 dsub=0.015
.model fake_nmos nmos level=8 version=3.3.0 vth0=0.77

.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_g5v0d10v5 d g s b fake_pmos w={w*1e-6} l={l*1e-6} ad={ad*1e-12} as={as*1e-12} pd={pd*1e-6} ps={ps*1e-6}
.ends sky130_fd_pr__pfet_g5v0d10v5

.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_g5v0d10v5 d g s b fake_nmos w={w*1e-6} l={l*1e-6} ad={ad*1e-12} as={as*1e-12} pd={pd*1e-6} ps={ps*1e-6}
.ends sky130_fd_pr__nfet_g5v0d10v5
