Lecquen quench: avalanche onset to anode at 90 % of VDDH, long-armed and across the reset
* Released from power-down at 20 ns, hold-off code 0 (20 ns: the shortest, so the re-arm is the
* most recent). Pass 1 fires one photon at 400 ns on the long-armed channel and measures when its
* reset (RST) rises and falls. Pass 2 runs cycles of {per}: in each, photon A at the same point
* as pass 1's, then photon B at A + (RST rising in pass 1) + k x {dsw} in cycle k, so that B sweeps
* from RST rising to 5 ns after RST falls in steps of {dsw} (R9: the reset's tail and the anode's
* fall; 0.15 ns, so that the steps stay within 0.25 ns although A's reset moves by up to 0.07 ns
* once the previous cycle's B has fired a hold-off of its own). A comes from a pulse of period
* {per}, B from one of period {per} + {dsw}. The post script reads every avalanche's onset (the
* diode model's current) and prints the worst onset to quench over pass 1 and the sweep, with
* the sweep's cases apart: B firing with the anode still falling and B firing with the anode
* re-armed (the reset maybe still on).
.include $ROOT/benches/spad.spice
.include $ROOT/benches/drive.spice
.include $ROOT/cells/lq_frontend.spice
.param tph1=400n per=90n dsw=0.15n tb=1 nsw=1
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
IIB 0 ibias 10u
VPD pdi 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
VS0 s0i 0 0
VS1 s1i 0 0
XDRV pdi s0i s1i pd sel0 sel1 vdd 0 lq_drive
XFE anode ibias pd pd sel0 sel1 qout vdd vddh 0 lq_frontend
CQOUT qout 0 50f
XD anode ph passive 0 lq_spad vex={vddh-0.05}
VPASS passive 0 0
* photon A: once in pass 1, then nsw times every {per}; photon B: none in pass 1 (tb = 1 s), then
* nsw times, {per} + {dsw} apart
VPHA pha 0 PULSE(0 1 {tph1} 50p 50p 300p {per} {nsw})
VPHB phb 0 PULSE(0 1 {tph1 + tb} 50p 50p 300p {per + dsw} {nsw})
BPH ph 0 V = v(pha) + v(phb)
* KLU: the same waveforms as the default solver to 0.4 ps at tt, in 0.84 of the time
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* only what the post script and the measures read (about 0.93 of the time of saving all)
save v(vdd) v(anode) v(xd.lat) v(xd.iav) v(xfe.xch.q) v(xfe.xch.rst) v(xfe.xch.rstg) v(phb)
tran 20p 470n 0 50p
wrdata pass1.txt v(anode) v(xd.lat) v(xd.iav) v(xfe.xch.q) v(xfe.xch.rst) v(xfe.xch.rstg)
let half = v(vdd)[0] / 2
meas tran trr when v(xfe.xch.rst)=$&half rise=1 from=400n
meas tran trf when v(xfe.xch.rst)=$&half fall=1 from=400n
* B starts at RST rising and runs to 5 ns after RST falls; the post script checks the coverage
let tbv = trr - 400n
let nswv = floor((trf - trr + 5n) / 0.15n) + 2
let tend = 400n + nswv * 90n + 10n
alterparam tb = $&tbv
alterparam nsw = $&nswv
reset
* at most 1 ns a step (50 ps in pass 1): the edges are stepped finer by the truncation-error
* control. At tt, 3.0 V on the drawn leaves the figure was 3.1475 ns against 3.1486 ns with 200 ps
* (and 200 ps's had been 50 ps's to 0.001 ns), the re-armed case's 2.683 against 2.689 ns, in 0.88
* of the time
tran 20p $&tend 0 1n
wrdata pass2.txt v(anode) v(xd.iav) v(xfe.xch.q) v(xfe.xch.rst) v(phb)
.endc
.end
