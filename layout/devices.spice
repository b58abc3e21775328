* Lecquen: one-device cells that prove layout/channel.py's device functions (signoff/devices.toml):
* each is one device as the leaf blocks use it, its body on a tap beside it.
.subckt dev_nfet D G S B
XM D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends dev_nfet
.subckt dev_pfet D G S B
XM D G S B sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=2
.ends dev_pfet
.subckt dev_pfetlvt D G S B
XM D G S B sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
.ends dev_pfetlvt
.subckt dev_nfethv D G S B
XM D G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=2
.ends dev_nfethv
.subckt dev_pfethv D G S B
XM D G S B sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5
.ends dev_pfethv
.subckt dev_mim C0 C1
XC C0 C1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends dev_mim
.subckt dev_res R0 R1 B
XR R0 R1 B sky130_fd_pr__res_high_po w=0.35 l=10
.ends dev_res
