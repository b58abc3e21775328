Lecquen power-down current: both supplies summed, the diode's passive path excluded
* PD = 1 throughout, IBIAS on (as a bias shared with a second channel would be, DR7). A settled
* transient, never an operating point: the post script averages over 1-2 us.
.include $ROOT/benches/spad.spice
.include $ROOT/benches/drive.spice
.include $ROOT/cells/lq_frontend.spice
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
IIB 0 ibias 10u
VPD pdi 0 {vdd}
VS0 s0i 0 0
VS1 s1i 0 0
XDRV pdi s0i s1i pd sel0 sel1 vdd 0 lq_drive
XFE anode ibias pd pd sel0 sel1 qout vdd vddh 0 lq_frontend
CQOUT qout 0 50f
XD anode ph passive 0 lq_spad vex={vddh-0.05}
VPASS passive 0 0
VPH ph 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 2u 0 5n
wrdata currents.txt i(vdd) i(vddh) i(vpass) v(anode) v(ibias)
.endc
.end
