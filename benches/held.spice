Lecquen held: an avalanche held on through the reset (DR3): RST must pulse, never stick
* The diode's latch is stuck once fired (stuck=1): every time the reset pulls the anode below V_EX
* the avalanche flows again and, through the diode's 1 kohm, holds the anode above trip+, so Q
* stays 1. RST must then end after its bounded width and a new hold-off must start: periodic RST
* pulses. Released from power-down at 20 ns; the photon at 300 ns; hold-off code 0.
.include $ROOT/benches/spad.spice
.include $ROOT/benches/drive.spice
.include $ROOT/cells/lq_frontend.spice
.param tph1=300n
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
IIB 0 ibias 10u
VPD pdi 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
VS0 s0i 0 0
VS1 s1i 0 0
XDRV pdi s0i s1i pd sel0 sel1 vdd 0 lq_drive
XFE anode ibias pd pd sel0 sel1 qout vdd vddh 0 lq_frontend
CQOUT qout 0 50f
XD anode ph passive 0 lq_spad vex={vddh-0.05} stuck=1
VPASS passive 0 0
VPH ph 0 PWL(0 0 {tph1} 0 {tph1+50p} 1 {tph1+350p} 1 {tph1+400p} 0)
* KLU: the same waveforms as the default solver to 0.4 ps at tt, in 0.84 of the time
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* only what the post script and the measures read (about 0.93 of the time of saving all)
save v(anode) v(xd.lat) v(xfe.xch.q) v(xfe.xch.rst) v(qout)
* at most 200 ps a step (50 ps gave the same figures to 0.002 ns at tt)
tran 20p 420n 0 200p
wrdata held.txt v(anode) v(xd.lat) v(xfe.xch.q) v(xfe.xch.rst) v(qout)
.endc
.end
