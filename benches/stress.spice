Lecquen stress (DR14): the largest voltage across two terminals of any 1.8 V device
* Over a wake, two quench cycles (the second photon just after re-arm, so the reset's negative kick
* is included) and a return to power-down. Every node is saved to a binary raw file; the post
* script flattens the simulated netlist, finds every 1.8 V MOSFET and prints the largest voltage
* between any two of its terminals, less this run's VDD.
.include $ROOT/benches/spad.spice
.include $ROOT/benches/drive.spice
.include $ROOT/cells/lq_frontend.spice
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
IIB 0 ibias 10u
VPD pdi 0 PWL(0 {vdd} 20n {vdd} 20.1n 0 420n 0 420.1n {vdd})
VS0 s0i 0 0
VS1 s1i 0 0
XDRV pdi s0i s1i pd sel0 sel1 vdd 0 lq_drive
XFE anode ibias pd pd sel0 sel1 qout vdd vddh 0 lq_frontend
CQOUT qout 0 50f
XD anode ph passive 0 lq_spad vex={vddh-0.05}
VPASS passive 0 0
* photons every 7 ns from 300 ns to 380 ns: the first fires, later ones fire as soon as the
* channel re-arms
VPH ph 0 PULSE(0 1 300n 50p 50p 300p 7n 12)
.control
set num_threads=1
set filetype=binary
tran 50p 480n 0 50p
write stress.raw
.endc
.end
