Lecquen quench: avalanche onset to anode at 90 % of VDDH, from long-armed and just after re-arm
* Released from power-down at 20 ns; the wake is over well before the first photon at 400 ns
* (the channel has then been armed for about 200 ns). Pass 1 fires that photon; pass 2 fires the
* same photon and a second one 1 ns after the reset of the first quench lets go (RSTG falling
* through VDDH/2, as measured in pass 1). The post script prints the worse of the two delays.
* Hold-off code 0 (20 ns): the shortest, so the re-arm is the most recent.
.include $ROOT/benches/spad.spice
.include $ROOT/cells/lq_channel.spice
.include $ROOT/cells/lq_frontend.spice
.param tph1=400n tph2=1
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
IIB 0 ibias 10u
VPD pd 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
VS0 sel0 0 0
VS1 sel1 0 0
XFE anode ibias pd pd sel0 sel1 qout vdd vddh 0 lq_frontend
CQOUT qout 0 50f
XD anode ph passive 0 lq_spad vex={vddh-0.05}
VPASS passive 0 0
VPH ph 0 PWL(0 0 {tph1} 0 {tph1+50p} 1 {tph1+350p} 1 {tph1+400p} 0
+ {tph2} 0 {tph2+50p} 1 {tph2+350p} 1 {tph2+400p} 0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 470n 0 50p
wrdata pass1.txt v(anode) v(xd.lat) v(xfe.xch.q) v(xfe.xch.rst) v(xfe.xch.rstg)
let half = v(vddh)[0] / 2
meas tran trearm when v(xfe.xch.rstg)=$&half fall=1 from=410n
let tp2 = trearm + 1n
alterparam tph2 = $&tp2
reset
tran 20p 470n 0 50p
wrdata pass2.txt v(anode) v(xd.lat) v(xfe.xch.q) v(xfe.xch.rst) v(xfe.xch.rstg)
.endc
.end
