Lecquen hold-off: anode 50 %-to-50 % of VDDH after a long-armed photon and after photons across the reset
* Released from power-down at 20 ns, hold-off code {sel}. Pass 1 fires one photon at 300 ns on
* the long-armed channel; the post script prints its hold-off, its RC part (the charging
* inverter's output rising to the RC node crossing the threshold) and the fixed rest (DR9).
* Pass 2 ({sweep} = 1, the default; 0 runs pass 1 only) runs cycles of {per}: in each, photon A
* at the same point as pass 1's, then photon B at A + (RST rising in pass 1) + k x {dsw} in cycle
* k, so that B sweeps from RST rising to 1 ns after RST falls in steps of {dsw} (R11: the reset
* restores the RC node; a later B follows a complete reset). A comes from a pulse of period
* {per}, B from one of period {per} + {dsw}. The post script finds each B's avalanche by the
* diode model's current and measures the hold-off that follows it at the anode; error_pct is
* the worst of pass 1 and every B.
.include $ROOT/benches/spad.spice
.include $ROOT/benches/drive.spice
.include $ROOT/cells/lq_frontend.spice
.param tph1=300n dsw=0.5n tb=1 nsw=1 sweep=1
* a cycle holds two hold-offs of up to 1.4 x nominal, two resets and the re-arm
.param per={2.8 * (20n + 10n * sel) + 25n}
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
IIB 0 ibias 10u
VPD pdi 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
VS0 s0i 0 {vdd * (sel - 2 * floor(sel / 2))}
VS1 s1i 0 {vdd * floor(sel / 2)}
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
.csparam nomv={20n + 10n * sel}
.csparam perv={per}
.csparam sweepv={sweep}
* KLU: the same waveforms as the default solver to 0.4 ps at tt, in 0.84 of the time
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* only what the post script and the measures read (about 0.93 of the time of saving all)
save v(vdd) v(anode) v(xd.iav) v(xfe.xch.q) v(xfe.xch.rst) v(xfe.xch.xhld_rcn) v(xfe.xch.xhld_vth) v(xfe.xch.xhld_chg) v(xfe.xch.trip) v(phb)
let t1 = 300n + 1.4 * nomv + 20n
* at most 200 ps a step, as pass 2 (50 ps gave the same hold-off to 0.01 ns, ss_cold, code 0, 0 C)
tran 20p $&t1 0 200p
wrdata pass1.txt v(anode) v(xd.iav) v(xfe.xch.q) v(xfe.xch.rst) v(xfe.xch.xhld_rcn) v(xfe.xch.xhld_vth) v(xfe.xch.xhld_chg) v(xfe.xch.trip)
if sweepv > 0.5
  let half = v(vdd)[0] / 2
  meas tran trr when v(xfe.xch.rst)=$&half rise=1 from=300n
  meas tran trf when v(xfe.xch.rst)=$&half fall=1 from=300n
* B starts at RST rising and runs to 1 ns after RST falls; the post script checks the coverage.
* 1.5 ns more than that: pass 2's resets run longer than pass 1's (by 0.6 ns at ss_cold, 70 C,
* where the sweep ended 0.6 ns short of the span)
  let tbv = trr - 300n
  let nswv = floor((trf - trr + 2.5n) / 0.5n) + 2
  let tend = 300n + nswv * perv + 10n
  alterparam tb = $&tbv
  alterparam nsw = $&nswv
  reset
  tran 20p $&tend 0 200p
  wrdata pass2.txt v(anode) v(xd.iav) v(xfe.xch.q) v(xfe.xch.rst) v(phb) v(xfe.xch.xhld_rcn)
end
.endc
.end
