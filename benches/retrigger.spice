Lecquen retrigger: spurious quenches in the 1 us after reset with no photon, hold-off code {sel}
* Pass 1: released from power-down at 20 ns; one photon at 300 ns; none after. The post script
* counts, in the 1 us after the reset ends, rising edges of Q, of the quench enable QEN and of the
* anode through VDDH/2 (DR5: a loop whose anode never falls still shows on Q and QEN), and prints
* the DR1-DR4 figures: latch state when RST rises, RST-fall minus Q-fall, the pull-up/reset overlap
* and the anode's peak after re-arm.
*
* Pass 2 (trip- of the same run, so of the same mismatch sample: a run keeps its mismatch across
* analyses): the anode is driven by a bench source through a 0.01 ohm resistor, which is 1e12 ohm
* in pass 1, and taken down a ramp from above trip+ until Q falls; trip- is the anode's own voltage
* where Q falls through VDD/2, so the source's drop against the pull-up (about 0.4 mV) or the reset
* does not enter. The photon is disabled (VPHEN at -1 V keeps it below the diode's 0.5 V
* threshold) and the hold-off code is set to 3 (50 ns), so the quench loop that runs while Q is
* high takes fewer cycles; trip- is the comparator's and does not depend on the code. Two steps,
* each from power-down with PD released at 20 ns as in pass 1; in each the anode sits below trip-
* through the wake (so the loop is idle), is lifted above trip+ for 10 ns at 300 ns (Q rises), and
* then ramps down from just above trip-:
*   2a, coarse: RTA, 0.05 V, 0.45 V at 300-310 ns, then from 0.30 V down at 2 mV/ns. The anode
*       where Q falls is trip- less the comparator's delay times the slope (about 12 mV at tt: the
*       delay grows as the overdrive shrinks).
*   2b, fine: RTB, VOFFB (set to the coarse reading c) plus VFB: c - 0.1 V, c + 0.25 V at
*       300-310 ns, then from c + 16 mV down at 0.02 mV/ns to c - 2 mV at 1211 ns. The reading lies
*       about 0.6 mV below trip- at tt, on the side of a smaller margin: ramps of 0.15, 0.05, 0.025
*       and 0.01 mV/ns read 2.2, 1.0, 0.7 and 0.35 mV below 184.2 mV, the zero-slope value of a fit
*       in the slope to the power 2/3 (scratch decks of this bench at tt, no mismatch). Maximum
*       step 1 ns (0.02 mV of ramp).
.include $ROOT/benches/spad.spice
.include $ROOT/benches/drive.spice
.include $ROOT/cells/lq_channel.spice
.include $ROOT/cells/lq_frontend.spice
.param tph1=300n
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
VPH ph phen PWL(0 0 {tph1} 0 {tph1+50p} 1 {tph1+350p} 1 {tph1+400p} 0)
* 0 V in pass 1; -1 V in pass 2 (no photon)
VPHEN phen 0 0
* pass 2's bench sources on the anode (1e12 ohm in pass 1: 0.4 pA at most into the anode)
RTA anode na 1e12
VTA na 0 PWL(0 0.05 300n 0.05 301n 0.45 310n 0.45 311n 0.30 436n 0.05)
RTB anode nb 1e12
VFB nb nbo PWL(0 -0.1 300n -0.1 301n 0.25 310n 0.25 311n 0.016 1211n -0.002)
VOFFB nbo 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 1420n 0 50p
wrdata retrigger.txt v(anode) v(xd.lat) v(xd.iav) v(xfe.xch.q) v(xfe.xch.rst) v(xfe.xch.qen) v(xfe.xch.rstg) v(xfe.xch.xdrv.pug) v(qout)
* pass 2: no photon, code 3
let vddv = v(vdd)[0]
alter VPHEN dc = -1
alter VS0 dc = vddv
alter VS1 dc = vddv
* 2a, coarse
alter RTA = 0.01
tran 1n 440n 0 1n
let vhalf = v(vdd)[0]/2
let trip_coarse = -1
meas tran trip_coarse find v(anode) when v(xfe.xch.q)=vhalf fall=1 from=311n to=436n
if trip_coarse > 0
* 2b, fine, about the coarse trip-
  alter RTA = 1e12
  alter RTB = 0.01
  alter VOFFB dc = trip_coarse
  tran 1n 1215n 0 1n
  wrdata trip_ramp.txt v(anode) v(xfe.xch.q) v(vdd)
else
  echo "note: pass 2a found no trip- (Q did not fall on the coarse ramp); trip_ramp.txt not written"
end
.endc
.end
