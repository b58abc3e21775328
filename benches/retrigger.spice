Lecquen retrigger: spurious quenches in the 1 us after reset with no photon, hold-off code {sel}
* Pass 1: released from power-down at 20 ns; one photon at 300 ns; none after. The post script
* counts, in the 1 us after the reset ends, rising edges of Q, of the quench enable QEN and of the
* anode through VDDH/2 (DR5: a loop whose anode never falls still shows on Q and QEN), and prints
* the DR1-DR4 figures: latch state when RST rises, RST-fall minus Q-fall, the pull-up/reset overlap
* and the anode's peak after re-arm.
*
* Pass 2 (trip- of the same run, so of the same mismatch sample: a run keeps its mismatch across
* alterparam and reset): no photon (VPHEN at -1 V keeps it below the diode's 0.5 V threshold),
* hold-off code 3, and the anode driven by a bench source through RT (1e12 ohm in pass 1, 0.01 ohm
* in pass 2). Each step starts from power-down with PD released at 20 ns, the anode below trip-
* through the wake; at 300 ns the anode is lifted above trip+ for 8 ns (Q rises, a hold-off
* starts; a lift of 2 ns left the first stage unsettled and read trip- 3 mV high), then from
* 308.5 ns it ramps down from VHI to VLO in 25 ns. The whole ramp lies within that first hold-off
* (at least 35 ns at code 3): a reset would preset the comparator (R9) and force Q low, which is not
* trip-. trip- is the anode's own voltage where Q falls, read on three ramps, each about the last
* one's reading c: 260 to 90 mV (6.8 mV/ns), then c + 40 to c - 2 mV and c + 12 to c - 1 mV
* (0.52 mV/ns). The reading lies below trip- by the comparator's delay times the slope, on the
* side of a smaller margin: a few mV on the last ramp (the slope study of the first form of this
* pass: ramps of 0.15 and 0.05 mV/ns read 2.2 and 1.0 mV below a zero-slope 184.2 mV at tt; a
* fourth ramp at 0.22 mV/ns, dropped to save a fifth of the run, read the margin 1.4 mV larger at
* tt, code 0, 3.6 V and 1.6 mV larger at ss_rclow, 3.0 V, against margins of 40 mV and more).
* Pass 1 steps at most 200 ps: its figures were those of 50 ps to 0.002 ns and 0.0001 mV at tt
* (code 0, 3.6 V), in two thirds of the time. Pass 2 steps at most 1 ns (the anode is a straight
* ramp, and Q's fall is stepped finer by the truncation-error control): the margin at tt, code 0,
* 3.6 V on the drawn leaves was 185.31 mV against 185.19 mV with 200 ps.
.include $ROOT/benches/spad.spice
.include $ROOT/benches/drive.spice
.include $ROOT/cells/lq_frontend.spice
.param tph1=300n selx={sel} phx=0 rtx=1e12 vhi=0.26 vlo=0.09
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
IIB 0 ibias 10u
VPD pdi 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
VS0 s0i 0 {vdd * (selx - 2 * floor(selx / 2))}
VS1 s1i 0 {vdd * floor(selx / 2)}
XDRV pdi s0i s1i pd sel0 sel1 vdd 0 lq_drive
XFE anode ibias pd pd sel0 sel1 qout vdd vddh 0 lq_frontend
CQOUT qout 0 50f
XD anode ph passive 0 lq_spad vex={vddh-0.05}
VPASS passive 0 0
VPH ph phen PWL(0 0 {tph1} 0 {tph1+50p} 1 {tph1+350p} 1 {tph1+400p} 0)
* 0 V in pass 1; -1 V in pass 2 (no photon)
VPHEN phen 0 {phx}
* pass 2's bench source on the anode (1e12 ohm in pass 1: 0.4 pA at most into the anode)
RT anode nt {rtx}
VT nt 0 PWL(0 0.05 300n 0.05 300.5n 0.45 308n 0.45 308.5n {vhi} 333.5n {vlo} 340n {vlo})
* KLU: the same waveforms as the default solver to 0.4 ps at tt, in 0.84 of the time
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* only what the post script and the measures read (about 0.93 of the time of saving all)
save v(vdd) v(anode) v(xd.lat) v(xd.iav) v(xfe.xch.q) v(xfe.xch.rst) v(xfe.xch.qen) v(xfe.xch.rstg) v(xfe.xch.xdrv_pug) v(qout)
tran 20p 1420n 0 200p
wrdata retrigger.txt v(anode) v(xd.lat) v(xd.iav) v(xfe.xch.q) v(xfe.xch.rst) v(xfe.xch.qen) v(xfe.xch.rstg) v(xfe.xch.xdrv_pug) v(qout)
* pass 2: no photon, code 3, the anode on the bench source; three ramps (a failed meas keeps its
* old value, so each reading starts at -1 and a missing one stops the pass: the post script then
* finds no trip_ramp.txt and fails)
alterparam selx = 3
alterparam phx = -1
alterparam rtx = 0.01
alterparam vhi = 0.26
alterparam vlo = 0.09
reset
tran 0.2n 334n 0 1n
let vhalf = v(vdd)[0]/2
let c = -1
meas tran c find v(anode) when v(xfe.xch.q)=vhalf fall=1 from=308.5n to=333.5n
if c > 0
  let hi = c + 0.04
  let lo = c - 0.002
  alterparam vhi = $&hi
  alterparam vlo = $&lo
  reset
  tran 0.2n 334n 0 1n
  let vhalf = v(vdd)[0]/2
  let c = -1
  meas tran c find v(anode) when v(xfe.xch.q)=vhalf fall=1 from=308.5n to=333.5n
end
if c > 0
  let hi = c + 0.012
  let lo = c - 0.001
  alterparam vhi = $&hi
  alterparam vlo = $&lo
  reset
  tran 0.2n 334n 0 1n
  wrdata trip_ramp.txt v(anode) v(xfe.xch.q) v(vdd)
else
  echo "note: pass 2 lost trip- on a ramp (Q did not fall on it); trip_ramp.txt not written"
end
.endc
.end
