Lecquen power-up in either supply order (DR12): the diode stays disarmed until PD is released
* Pass 1 (order 0): VDDH ramps up over 1 us, then VDD from 2 to 3 us. Pass 2 (order 1): VDD first,
* then VDDH. PD comes from the chip's 1.8 V logic, which holds it high: it follows VDD, and is
* released at 4 us. Armed means the excess bias V_EX - V_ANODE above zero; the post script adds up
* the time the diode is armed with VDDH at its full value before PD is released (must be 0).
.include $ROOT/benches/spad.spice
.include $ROOT/benches/drive.spice
.include $ROOT/cells/lq_frontend.spice
.param order=0
.param th0={1u + 2u*order} tl0={2u - 2u*order}
VDDH vddh 0 PWL(0 0 {th0 - 1u} 0 {th0} {vddh})
VDD vdd 0 PWL(0 0 {tl0} 0 {tl0 + 1u} {vdd})
VPDR pdrel 0 PWL(0 1 4u 1 4.0001u 0)
BPD pdi 0 V = v(vdd) * v(pdrel)
IIB 0 ibias 10u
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
tran 1n 4.5u 0 2n
wrdata order0.txt v(vdd) v(vddh) v(pd) v(anode) v(qout)
alterparam order = 1
reset
tran 1n 4.5u 0 2n
wrdata order1.txt v(vdd) v(vddh) v(pd) v(anode) v(qout)
.endc
.end
