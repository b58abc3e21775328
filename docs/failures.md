# Design failures met on the way

Each entry: what failed, its cause, the fix. Figures name the deck or bench that showed them
(scratch decks of the block work are not kept in the repository; the bench names are).

## Benches and measurement

- **Interpolated waveforms held garbage.** The quench bench's first run wrote an anode of -201 V and
  a time axis that jumped from 195 ns to 470 ns. Cause: `option interp` in the decks' control
  blocks (ngspice's interpolation of the output onto the print step) produced rows that were never
  simulated. Fix: no `option interp`; the decks save ngspice's own time points with a 50 ps maximum
  step, and measure/ interpolates crossings itself.
- **A real quench counted as a blanking fault.** The wake bench counted one QOUT pulse "before the
  first valid quench" at tt: a photon of the 25 ns train had fired during the wake reset, the
  reset held the anode, and the quench followed at the reset's end with its own, legitimate QOUT
  pulse. Cause: the figure's window ran to the first *valid* quench (onset to 90 % within 4 ns),
  not to the end of the wake. Fix: the figure counts QOUT pulses from the release to the end of
  the wake reset (RSTG falling), as invariant 4 says.
- **A held case that was still pulsing read as stuck.** The held bench at ff_hot printed
  rst_stuck = 1 with four regular 5.0 ns RST pulses: the run ended while a fifth was high, and
  "high at the end" counted as stuck. Fix: a pulse open at the end counts by how long it has been
  high (stuck only past 20 ns).

## lq_bias and lq_comparator

- **Comparator delay 2.6-3.4 ns in its first form.** Cause: 5 um2 loads and a mirror second stage
  slowed the latch's regeneration, and charging the common source used up tail current. Fix:
  1.0/1.45 um2 loads, a 40/0.25 input pair in weak inversion, a skewed inverter on B as second
  stage, a 79 uA tail: 0.66 ns at tt, 0.82 ns at ss_cold (block decks); the trip sigma stayed at
  6.1-6.3 mV (trip bench, 50 samples) against 8, so the smaller loads cost no row.
- **Hysteresis 20 mV at the plan's load ratio of 1.3.** It is steep in the ratio (30 mV at 1.4,
  40 mV at 1.5). Fix: ratio 1.45: 26-35 mV over the corners (trip bench).
- **132 nA power-down leakage at ff_hot.** Cause: pfet_01v8 at L = 0.15 leaks about 32 nA/um when
  off at ff, 70 C (0.67 nA/um at L = 0.18): the output inverter's 6 um pfet. Fix: L = 0.18.
- **VREF settled in 107-122 ns after power-down**, against the wake's 150 ns. Cause: 72 um2 pfet
  mirror devices slewing their gate. Fix: 32 um2 devices: 63-91 ns; VREF's own sigma rose from
  2.3 to 2.9 mV.
- **The comparator's input node reached 2.75 V at wake (ff_hot), with the pair's drain at 0 V**
  (DR14). Cause: with the clamp's gate at VDD in power-down, the input floated up to VDD - 0.2 V on
  the clamp's leakage, and at wake the tail's rise coupled the common source into it through the
  pair's gate-to-well capacitance. A 4 uA sink on the input made the common source undershoot to
  -0.24 V and loaded the anode. Fix: the clamp's gate is driven to 0 V in power-down and the input
  held at 0 V; a 0.2 pF MIM and a 2 um pfet hold the clamp's gate against the anode's edges.
- **The VREF copy draws 20 uA from VDD**, not the 10 uA of the architecture's budget (the folded
  mirror's two legs). The channel is still at 104 uA against 150 (idle bench, tt).

## lq_level_shifter, lq_driver, lq_reset

- **The shifter powered up in the wrong state** at 1 us VDDH ramps (tt, ss_cold) even with its OUT
  side's pfet four times stronger. Cause: during a ramp the capacitive division sets the nodes,
  not leakage, and the large pfet's gate coupled OUTB up with VDDH. Fix: fixed MIM caps (OUT to
  VDDH, OUTB to VSS), a small MP2 and a keeper: the right state with up to 0.4 V of adverse offset
  on the input pfet for ramps of 10 ns to 100 us, and 60 of 60 mismatch samples.
- **OUT fell in 3.1 ns at ss_cold, 3.6 V.** Cause: a 3 um pull-down with a 1.62 V gate barely beat
  a 1.5 um pfet at 3.6 V. Fix: 8 um pull-down, 1 um pfet: 0.19 ns.
- **The pull-up was sensed off late** (0.95 ns from its gate's rise to the reset gate's rise).
  Cause: a low-threshold inverter let the sense ride on a weak pfet's rise. Fix: the threshold set
  by a 1/25 replica of the pull-up against an 8:1 ratio, into a plain inverter: 0.36-0.49 ns.
- **PUOFF's buffers leaked 55 nA at ff_hot.** Cause: thin-oxide devices. Fix: thick-oxide buffers
  powered from VDD: 0.16 nA.
- **The reset held a held-on avalanche at 0.165-0.20 V**, right on trip- (about 0.185 V), with a
  40 um device (52-61 ohm). Fix: 64 um (35 ohm): 0.10-0.13 V, and a faster fall (0.5 against
  0.76 ns); the kick when the reset lets go grew from -37 to -50 mV, still negative.

## lq_holdoff and lq_control

- **Power-down leakage 1.16 uA at ff_hot.** Cause: pfet_01v8 at l = 0.15 leaks about 30 nA/um off
  (ff, 70 C, 1.98 V). Fix: l = 0.25 on every pfet that is off in power-down: 0.58 nA.
- **Armed current 0.86 uA from the settle timer.** Cause: its node kept creeping through the
  first inverter's threshold for another RC time. Fix: a weak feedback pfet snaps the node to VDD
  once tripped: 4.2 nA.
- **A transmission gate on the RC node measured 5.6 kohm at 1.0 V** (5.6 % of R). Fix: each tap's
  bottom plate goes to VSS through an nfet with full gate drive (about 0.2 kohm); unselected
  bottom plates are tied to the RC node so they take no charge.
- **Q-fall to RST-fall only 1.06 ns at ff 0 C** (DR4 wants 1 ns). Fix: a larger delay cap in the
  one-shot's Q-low timer: 1.15 ns at ff, 1.67 ns at tt (block decks); 1.2-2.7 ns in the retrigger
  bench before the DR14 changes below, 1.4-3.7 ns after.
- **RST to QEN falling took 0.45 ns.** Cause: the AOI's pull-up ran through series l = 0.25
  pfets. Fix: wider devices there: 0.30 ns.
- **The hold-off's fixed part was 3.4-8.4 ns, not the 0.2 ns the first trim assumed**, so the
  first cut ran from -15 % (ff, 0 C) to +36 % (ss, 70 C) at code 0 (holdoff bench, every corner).
  Cause: the anode's 50 %-to-50 % interval holds the one-shot, control, shifter, interlock and
  reset delays and the RC node's start from its restored level, and these grow with the code's
  load. Fix: each code's cap rescaled so that the mean of its extremes (fixed part plus scaled RC
  part) lands on its nominal: -24 % to +21 % over every corner and temperature.
- **DR14: stack nodes pushed past the rails** (up to VDD + 0.41 V and -0.30 V; stress bench 335-413
  mV over VDD). Cause: a node left between two off devices takes the channel charge of the last
  device to turn off, up to about |Vt| past the rail; small l = 0.25 pfets switching into lightly
  loaded nodes on fast edges did the same to outputs. Fix: the input that switches last next to
  the output; where no order serves every sequence (RST latch, clear NOR, QOUT NAND), a 16 um2 MIM
  cap to VSS on the node; smaller pfets where an edge is not timed; the restore switch from 4 to
  1 um (its current pulled a tap's bottom plate to -0.15 V). Both cells now reach 89-94 mV over
  VDD. Four orderings tried on the way each moved the overshoot to another node and were undone.
- **DR14: the power-down inverters' outputs of lq_bias and lq_comparator went 0.15-0.16 V past the
  rails** on the stress bench's 100 ps PD edge, coupled through the inverter's gate-drain
  capacitance into about 10 fF of gates (149-163 mV over VDD, the row's last item). Fix: a 32 fF
  MIM on each. In lq_bias the cap slowed the VREF copy's start (VREF within 1 mV 92 ns after PD
  fell at ss_cold); its PD inverter's pfet went from 0.42 to 1 um (89 ns). A wider nfet there was
  tried and dropped: its own gate-drain coupling drove the node to -0.08 V. The stress row is now
  met at every corner, 88.6-94.2 mV over VDD against 100 (stress bench).
- **The comparator's output undershoots 18 mV** when QENB rises in lq_control (a gate kick while
  only the output inverter's nfet holds Q low). A 3 um nfet cut it to 13 mV but cost 10-12 ps of
  comparator delay; it was left at 2 um. It is part of the 94 mV at ff_hot.

## The trip-sigma figure and the order of devices

The trip bench's 50-sample sigma went from 6.1 mV to 3.2 mV at tt when two MIM caps were added to
the power-down inverters of lq_bias and lq_comparator, which the trip bench holds static and which
cannot move the trip point. Moving the caps to the end of each subcircuit gave 4.2 mV; with 200
samples the cells before the change gave 5.7 mV and after it 4.4 mV (scratch runs of the block
work, not kept). Each added device takes mismatch draws and shifts which draw every later device
gets, and the spread between these figures is wider than 50 samples' own scatter (about 10 %), so
the draws of consecutive seeds may not be independent. The row is met either way (<= 8 mV), but
the figure is not a measure of the circuit to better than about 2 mV: 3.2 mV is not an improvement
on 6.1 mV. To be looked at again with more samples when the layout's netlist replaces the
schematic.

## Review of the first cut (issue 6)

- **A photon in the reset's tail waited for the reset (R9).** The quench bench's sweep of a photon
  across the reset (0.25 ns steps, from RST rising to 5 ns after RST falls) read 9.2 ns onset to
  quench at ss_cold, 3.0 V, for an avalanche that starts while the anode falls and 6.9 ns for one
  that starts on the re-armed anode with the reset still on. Cause: the 35 ohm reset held the
  avalanching anode near 0.1 V, below trip+, so nothing happened until the one-shot ended the reset.
  Fix: a strong pulse (96 um) takes the anode down, then a weak device (12 um, about 200 ohm) holds
  it, against which an avalanche holds the anode above trip+ (0.42-0.65 V); the comparator decides
  again once the pulse is over, and Q = 1 then ends the reset at once (lq_control's ABORT). The
  attempts on the way:
  1. A timer from the pull-up sensed off (PUOFF) to "Q should have fallen by now" (a weak pfet into
     a MIM cap). The normal reset's PUOFF-to-Q-fall time was 1.8-2.4 ns at every corner (the
     comparator's recovery from its tripped state, slow at ss_cold and not much faster at ff_hot,
     and PUOFF leading the reset gate by 0.1-0.4 ns at ff), while the timer ran 0.7 ns at ff_hot
     and 2.1 ns at ss_cold: at ff the timer fired before Q fell, every reset was taken for an
     avalanche and the channel looped (r9 scratch deck, tb = 1, every corner).
  2. One weaker reset device: at 16 um the avalanche still held the anode at 0.42 V, but the
     normal fall to 0.18 V took 1.6-1.8 ns; at 24 um the fall was 1.2 ns but the avalanche left the
     anode at 0.28 V, 30 mV over trip+ at ss_cold (block deck, every corner). Hence two devices.
  3. The comparator preset while the strong pulse takes the anode down, released at the pulse's
     end (RLOW): with a 48 um strong device the anode was still at 0.33-0.35 V when RLOW rose at
     ff_hot and ff_rchigh, 3.6 V (70 C weakens the thick nfet while the delay chain speeds up);
     at 96 um it is within 2 mV of 0 V at every corner.
- **The thick-oxide inverters that bring PUOFF and RLOW down to 1.8 V drove their outputs 0.2-0.4 V
  past the rails**, into 1.8 V gates (stress bench, 396 mV over VDD at ff_hot). Cause: a 0/VDDH
  input couples through the gate-drain capacitance while neither thick device at VDD conducts
  well. Fix: a thick nfet with its gate at VDD passes the input up to VDD - Vt and a thin keeper
  lifts the node to VDD; the node never leaves the rails.
- **SN floated between "pull-up asked" and "pull-up on"** and the pull-up's gate, falling, coupled
  it to -0.22 V through the replica (stress bench). Fix: XSK holds SN low until PUG falls.
- **New stack nodes of lq_control went 0.13-0.35 V past the rails** (stress bench). Cause: nodes
  between two off devices, and a complex gate (QEN with the reset and TD terms on Q's stack).
  Fix: the input that is on nearly always at the rail, a small keeper on the node driven by the
  rail-side device's gate, the reset and TD terms computed apart (Y) from the fast Q gate, smaller
  pfets on RSTB and TWD, and 18 fF on five nodes where that was not enough.
- **A QOUT pulse was counted during the wake** at ss_cold: a photon fired in the wake reset, the
  avalanche ended it (ABORT) and QOUT rose about 0.5 ns before the reset gate had fallen, the
  bench's end of the wake. Fix: the wake ends at the first of RSTG falling and ABORT rising.
- **The retrigger bench read trip- 54 mV high** once the comparator is preset in every reset: its
  slow ramp ran through several hold-offs, and the first reset forced Q low. Fix: each ramp lies
  within the first hold-off (25 ns), four ramps each about the last reading.
- **The interlock_removed fault could not be measured on the retrigger bench:** with the reset
  gates following RST_H alone the channel loops from the wake on and no photon finds it armed.
  The fault is now judged by wake_interlock_overlap (0.38 ns at ss_cold, 3.6 V).
- **The hold-off doubled the RC's spread where corners cross (R11).** The recovery inverter's
  threshold was balanced against the RC on the assumption that slow transistors come with high R
  and C; at ff_rchigh both lengthened the hold-off and at ss_rclow both shortened it (53.7 % at
  code 3, 70 C). Fix: lq_holdoff compares the RC node with 5/8 of VDD from a res_high_po divider
  (a ratio, so VDD, Vt and the resistor's corner drop out), in a comparator powered only while the
  timer runs; a restore switch across each cap; the caps re-centred on the RC's own spread. The
  first trim counted only the caps' drawn value and left every code 5-8 % long at tt: the taps'
  and switches' parasitics add about 52 fF, now counted in each cap's size.
- **The hold-off sweep's steps came out 0.60-0.63 ns at ff_rchigh** (limit of the check 1.2 x
  0.5 ns), and the quench sweep's 0.32-0.33 ns at ff_rchigh, 3.0 V (limit 0.25 ns), so the post
  scripts refused the run. Cause: once the previous cycle's B has fired a hold-off of its own, A's
  reset comes 0.07 ns earlier (the hold-off carries a trace of the last event), so the offsets of
  B from A's reset jump once in the sweep. Fix: the quench sweep steps 0.15 ns (a 0.2 ns step plus
  the 0.07 ns jump would make 0.27 ns, over the 0.25 ns check); the hold-off sweep's check
  allows 0.75 ns.
- **The hold-off bench failed at ss_cold, code 3, 0 C with "anode never rises after B".** A photon
  B met the anode just as it fell through V_EX at the start of the reset: the latch set at an
  excess bias of nearly zero, the avalanche (0.18 pC) ended as the anode passed back over V_EX,
  and the reset went on; no hold-off follows such a photon. The post script now counts these
  (sweep_absorbed) and still fails any other B that is followed by no hold-off.
- **R7's aim of 1.8 ns from onset to quench at ss_cold is not reached.** The faster comparator
  (smaller pair and loads, 90 uA tail, a stronger second-stage pull-up throttled by the input
  while the anode is held, a half keeper on its first output) took the first onset to quench
  from 2.15 to 1.92 ns at ss_cold, 3.0 V (quench bench); the level shifter and the driver were
  not resized in this issue. The stretch row quench_delay_2ns reads it.
- **The comparator's faster first stage costs hysteresis under mismatch.** The trip bench's
  hysteresis is 24.7-35.1 mV at the corners, but the hysteresis_mc row (30 samples at tt) reads
  down to 18.0 mV, and `make mc` (300 samples at tt) spreads it over 11.9-48.8 mV with 37 samples
  outside 20-40 mV: the half keeper and the throttled pull-up make the trip points more
  sensitive to the loads' mismatch. The row is a stretch row (the specification's hysteresis row
  is itself a stretch); it is listed, not met.
- **The trip sigma over 50 samples (4.9-5.1 mV) is not the figure over 200 (6.57 mV at tt)** for
  the faster comparator: as noted above, 50 samples do not pin the figure down; `make mc` runs
  300 samples, and its figure (6.81 mV, 1.2 mV under the limit) stands beside the row in the
  README.
- **DR14 after the R9 and R11 changes: 132.8 mV over VDD at ss_rclow** (stress bench; 104-114 mV
  at the other corners). Three nodes: lq_oneshot's qa1 (-0.133 V as RSTB fell with Q = 1), its
  RSTI (-0.111 V as RSTN fell at set) and lq_control's RSTR (+122 mV at an abort, RSTRB rising in
  0.1 ns). On the way:
  1. Smaller holders on qa1 and RSTI made it worse (0.42 um: -0.152 V and -0.163 V): the dips
     come from the falling gate edges coupling in, which the holder must absorb, not from the
     holder's own channel charge. Fix: 18 fF on qa1 (keeper kept at 1 um), the RSTI holder at 2 um.
  2. Swapping the REQB pfet stack in lq_control moved RST's rising kick onto REQB (+0.165 V at
     ss_rclow, +0.187 V at ff_hot). Reverted; the one-shot's RST pfet is 2 um instead of 3.
  3. The RSTR pfet at 2 um (from 4) cured RSTR but lightened RSTRB, which then dipped to -0.104 V
     when REQ and ABORTB fall together. Fix: RSTRB's pfets at 2/0.15 (same drive, less gate
     charge); ABORTB's pfets 1 um, control's RSTB nfet 1.5 um, the TMX pfet 0.5 um.
  The row now reads 97.5-98.8 mV at the five corners: met, with 1-2.5 mV to spare. The worst node
  is lq_driver's PO1 (-0.099 V): PUG falls from 3.0 to 1.65 V in about 60 ps when the pull-up
  turns on and XSK does not hold SN, which PO1 follows; XSK also sets where SN trips against the
  replica (the DR2 interlock), so it was left for the drawn channel's round. The abort's Q to
  RST_H fall went from 375-392 ps to 331-351 ps (three aborts in the stress run at ss_rclow).
- **Where fast pfets meet slow nfets at 0 C the channel locks into aborted resets** (`make
  crossings`, quench bench at fs, 0 C, res and cap low, 3.0 V, and res and cap high at 3.6 V: "the
  channel is not re-armed before photon A"; at res and cap high, 3.0 V, a step of the sweep came
  out 0.306 ns and a hold-off 146 % long). A debug copy of the quench deck at fs, res and cap low,
  0 C, 3.0 V, saving the level-down nodes, shows the cause: RLOW and PUOFF are brought down to
  1.8 V by a thick nfet with its gate at VDD (XLD, XO1 in lq_driver), which passes the VDDH side's
  high only to VDD - Vt of the thick device, 0.73 V there; the thin inverter behind it (a 2 um
  pfet over a 1 um nfet) reads 0.73 V as low, so RLOW stays above 1.4 V for 18 ns and above 0.9 V for
  33 ns after the reset has ended, and the keeper that would lift the node is gated by RLOW itself. A reset that follows
  within that time (a photon soon after re-arm, code 0) finds TD set at once by the stale RLOW,
  ABORT rises with Q = 1 before the pull-up has let go, and every later reset is aborted the same
  way: the anode stays at VDDH and the channel is dead. A scratch deck of the level-down alone
  (outside the repository; DB stepped from 0 V to 3.0 V, VDD 1.62 V, 10 fF on RLOW) gave RLOW's
  fall 1.9 ns at tt, 0.3 ns at sf 0 C and ff 70 C, 18 ns at ss 0 C, 24 ns at fs 70 C, and none at
  fs 0 C; a 2, 3 or 4 um inverter nfet does not cure fs 0 C (the node stays at 0.69-0.74 V), and
  a weak inverter pfet (0.42/0.5 over a 2 or 3 um nfet) still leaves 18-21 ns there while RLOW's
  rise, which releases the comparator's preset, comes 0.5-1 ns later: sizing alone is no fix. So
  the locked corners' ss_cold and ss_rclow have a stale RLOW for about 18 ns too, within a code-0
  hold-off; their runs pass, but with little to spare. Not fixed in issue 6 (found by its last
  run): the fix is to set the level-down nodes from the 1.8 V side between resets (a thin pfet on
  each node gated by a 1.8 V signal that is low while the pull-up is asked or no reset is, so
  the keepers take over), which touches lq_driver's DR14 node PO1; it stays in
  `signoff/pending` (`crossings`).
- **At sf, 0 C, res and cap high, the hold-off's comparator fires TRIP as it wakes** (`make
  crossings`, holdoff bench: all eight runs refused, "RC node against VTH never crosses"; the
  quench bench there reads its sweep's hold-off 75-76 % short). pass1 of the holdoff run at code
  0, 3.0 V shows TRIP rising about 1.2 ns after the RC starts, with RCN at 0.1 V against VTH at
  1.04 V: the reset follows at once, a hold-off of about 2 ns. The start-up race noted above (the lvt
  mirror driving OUT up before the A2-A3 path pulls it down) comes back where the nfets are slow,
  the lvt pfets fast and the res_high_po tail at its high end: OUT is let go (RUNBD falling)
  before the tail's current has settled the pair. Not fixed in issue 6 (found by its last run):
  OUT must be held until the pair has settled at the slowest nfet corner, or the down path given
  a start; it stays in `signoff/pending` (`crossings`).

## The crossings' three misses, repaired (issue 7)

- **fs, 0 C: the stale level-down (above).** Fix: a small thin pfet on each level-down node, from
  the 1.8 V side (lq_driver XLI on DBL, gate RSTR; XOI on PO1, gate QENB; two new ports that
  lq_channel wires from lq_control). While no reset is asked, DBL is taken to VDD and RLOW falls;
  while the pull-up is asked, PO1 is taken to VDD and PUOFF falls; the keepers then hold. Quench
  bench at fs_rclow_0, 3.0 V (`signoff sim signoff/crossings.toml quench`): 3.20 ns worst over the
  sweep, where the run had been refused.
- **PUOFF 0.10 V over VDD (stress, tt), after that fix.** With XOI holding PO1 at VDD, PO1 no
  longer overshot, but PUOFF did: 100.6 mV over VDD (limit 100) when SN rose 3 V in 70 ps and PO1
  followed it through XO1, coupling into PUOFF through the inverter's gate-drain capacitance. PUOFF
  and RLOW had no wire between lq_driver and lq_control in lq_channel, unlike the other nets between
  blocks; with 10 fF each (about 70 um of wire, dropped once the channel is drawn) the stress bench
  at tt reads 88.4 mV.
- **sf, 0 C: the hold-off comparator fired as it woke (above).** A copy of the holdoff run with
  lq_holdoff's inner nodes saved showed RUNBD falling, and A1, A2 and OUT let go, with LS only at
  0.6 V: RUNB falls slowly at slow nfets, so XMLS turns on late, and as LS rose on, A1's direct copy
  into OUT ran ahead of A2's path through the nfet mirror. Fix: RUNBD is taken from LS through an
  inverter with a high threshold (1/0.25 pfet over a 0.42/0.5 nfet), so A1 and A2 are let go with
  LS near VDD; A2 then falls at once and A1 slowly, and the down path leads. sf_rchigh_0, code 0,
  3.0 V, long-armed photon: +15.4 %, where every run had been refused.
- **fs, 70 C, res and cap high: hold-off +30.1 % at code 3 (long-armed).** The holdoff runs at
  every crossing and locked corner (codes 0 and 3, long-armed photon) put the spread in the ratio
  comparator's delay after the crossing: 2.9-3.2 ns at fs, -0.5 to -0.8 ns at sf (TRIP before the
  crossing), about 1 ns at ss and ff; at code 3 the RC node climbs slowest, so the comparator's low
  gain there costs most. Tried: the output mirrors as two fingers of the diodes' width each (the
  same narrow-width threshold): worse, 3.72 ns at fs. Kept: the tail resistor halved (30 to 15 um,
  twice the current while running): 1.97 ns at fs, 70 C. With the sweep of photons across the reset,
  fs_rchigh_70 at 3.0 V reads 28.1 / 29.1 / 29.3 / 29.3 % at codes 0-3 and sf_rclow_0 25.4-28.0 %
  (holdoff bench, all four codes): met, with under 1 % to spare at fs, 70 C. The comparator's
  gain at the slow-p corners is what a later change should raise.

## Drawing the leaves (issue 7)

- **Device functions on one-device cells** (signoff/devices.toml): the first cut failed DRC on a
  tap 0.29 um high (licon.7: the tap must pass its contact by 0.12 um one way; taps are 0.41 um
  high now), met1 pieces under 0.083 um2 on single-contact gates and taps (m1.6; stretched to 0.4
  um), the poly contact 0.2 um from p diffusion (licon.9 + psdm.5a: the gate bar sits 0.19 um
  from the diffusion now), rpm narrower than 1.27 um on a 0.35 um resistor, and two thick-oxide
  markers 0.6 um apart (hvi.2a: one marker over neighbours). LVS failed only where a test cell
  left a two-finger device's sources unjoined.
- **lq_level_shifter, lq_driver**: nfet implants 0.35 um apart (nsdm.1: one implant over the
  row); MIM plates too near other met3 (capm.2b, 1.2 um; Magic's capm.11, 1.34 um); a met3 via
  pad under 0.24 um2 (m3.6); a gate via pad 0.12 um from a source stripe (m1.2); two drops of
  one net 0.145 um apart whose via2s merged (via2.1a); the level-down pass nfets' source strap
  drawn off their diffusion (an LVS open). lq_driver's hand load on PUG (CWPUG, an ideal
  capacitor, which LVS refuses) was dropped: the drawn PUG carries about 42 fF of wiring.
- **lq_comparator**: the first drawing read 0.84 ns at tt against 0.52 on the schematic (and 19.0
  mV of hysteresis): about 9 fF of wire on node B (a long route to the pfets at the top), dummies
  tied to A and B (doubling their drain junctions) and load fingers of half width. Fix: dummies
  on CS and VSS, the loads as single fingers of the schematic's widths with the halves crossed,
  the second stage beside the loads: 0.649 ns at tt. Load fingers of half width (for a strict
  common centroid) cut the hysteresis from 30.7 to 17.3 mV: not used.
- **lq_bias**: VREF's resistor drawn as four contacted segments extracted 57.6 um against 61.1
  (LVS compares a resistor's length here), and equal segments would add three heads (+5 % on
  VREF): it is one device folded in four legs (each bend counts 2.4 um). The reference diode and
  its copy split into 1 um fingers moved IBIAS's pin by 21 mV and the comparator's tail from 90 to
  99.5 uA: kept at the schematic's 2 um fingers.
- **lq_holdoff**: the first floor plan (caps in a row above the routing channel, CBk and RCN
  through the channel) put 72-82 fF of wiring on RCN: +78 % on the Q-to-TRIP delay at code 0. A
  full met4 top plate adds about 0.1 fF/um2 across each cap in the extraction; a met4 strip over a
  row of via3s does not (1.5 fF against 9.3 fF on a 10 um cap). With the caps and their switches
  in one array, the comparator in one cluster on short local met3, and RCN on one met4 line, the
  drawn block was still +22.2 % (code 0) and +8.8 % (code 3) slower than the schematic at tt:
  about 2.6 ns from RCN and the caps' bottom plates (1.4 ns of it the three unselected plates to
  substrate, which layout cannot remove) and 1.2 ns from the comparator's inner nodes (OUT alone
  costs 0.13 ns per fF). Fix: the four caps resized for the drawn block (5.70 / 8.94 / 11.30 /
  13.31 um from 6.98 / 9.88 / 12.12 / 14.01), Q to TRIP within 0.3 % of the earlier tt delays
  at all four codes; the channel's hold-off on the drawn leaves, long-armed photon, sweep 0:
  -23.4..+24.1 % (code 0) over the five corners at 0 and 70 C.
- **lq_oneshot**: one net a track and the caps away from their devices slowed the pulse's end by
  46 %; packed tracks, caps beside their columns and strip top plates brought it to +19 % (8.54
  ns against 7.16 at tt): still outside the block row's window (pending).
- **The channel on its drawn leaves misses three rows** (sign-off run of commit d0f2fab's cells,
  every leaf but lq_control extracted, the wiring between blocks still estimated): quench_delay
  4.28 ns at ss_cold, 3.0 V (a photon while the reset takes the anode down; 3.54 ns on the
  schematic): every drawn stage is a little slower (comparator +0.18 ns, driver +0.07 ns, shifter
  +0.02 ns at ss_cold) and the drawn one-shot's reset is longer; holdoff 31.8 % at ss_cold, 0 C,
  code 0 (the sweep; the fixed part 8.3 ns); stress 212-238 mV at lq_holdoff's divider switch,
  whose gate PDW dips to -0.18 V at the wake's end. Not fixed in this session: each stands in
  `signoff/pending` with its figure. The same run's quench sweep printed one hold-off 99.8 % off
  nominal at ss_cold, 3.6 V (`sweep_holdoff_error_pct`, not a row): its pass2 waveform shows the
  anode crossing VDDH/2 twice within 30 ps at 7275.9 ns, while an avalanche on the re-armed anode
  lifts it slowly (1.78 V, then 2.01 V 0.14 ns later) before the pull-up takes it to VDDH; the
  quench post script took that pair of crossings for a hold-off. Not yet mended in the post
  script.
- **The noise bench's post script could not read the drawn comparator** (CI run of bf15edd:
  trip_margin_sigma and false_trigger_rate not measured at any corner): it named the sense clamp
  and VREF's resistor by their schematic instances (xc.xcl, xb.xr), and the extraction splits the
  clamp into two fingers (x5, x47) and renumbers the resistor (x1). Fix: benches/noise_post.py
  finds them in the run's netlist (the nfet_g5v0d10v5 of lq_comparator on ANODE, every finger;
  lq_bias's res_high_po from VREF to VSS). Run again on the five noise folders of that run: 494-665
  sigma; on the schematic at tt 576.3, as before the change.
- **The comparator_bias_cut fault ended in an error, not a failing row** (CI run of bf15edd): at
  ff_hot, 3.0 V the patched channel's wake reset never ended, the wake deck's `meas twr` found no
  RSTG fall, and the next line (`alterparam tph2=`) voided the run, so no item went from pass to
  fail. Fix: benches/wake.spice presets twr (pass 2 still runs), the bench lists twr in may_fail,
  and benches/wake_post.py takes a wake reset that never ends as lasting the whole run; the
  patched copy at ff_hot, 3.0 V then gives wake 579.8 ns (at most 500): a failing row.
- **CI took over 2 h** (CI run of bf15edd: spec 4808 s, faults 2635 s; the system's limit is
  7200 s): the ten quench runs took 1024-1536 s each, the 100 holdoff and 50 retrigger runs
  11151 and 9371 s of CPU. `reltol` 1e-3 in place of 1e-4 moved quench_delay by 0.05-0.1 ns at tt,
  so it stays; a 200 ps step limit in place of 50 ps gave the same figures (quench at tt 3.80395
  against 3.80346 ns and at ss_cold 4.2784 against 4.2798 ns; retrigger, holdoff pass 1, wake,
  held, resetphoton and twochannel to 0.01 ns or better) and is now used in those passes; the
  retrigger's trip- search lost its fourth ramp (1.4-1.6 mV on margins of 40 mV and more).
- **The holdoff row was not measured at ss_cold, 70 C** (CI run of bf15edd): the drawn one-shot's
  reset there (10.5 ns) ran past the sweep that pass 1 sizes, whose B photons ended 0.09 ns short
  of the span the post script checks. Fix: the sweep runs 1.5 ns longer. Measured there: +35.0 /
  +31.5 / +29.4 / +28.2 % at codes 0-3 (the worst B across the reset).
- **DR14 on the drawn leaves: 212-238 mV over VDD** (sign-off run of d0f2fab). Causes, each found
  by the node's extracted coupling and its waveform in the stress bench: lq_holdoff's PDW and PDWB
  on neighbouring tracks and their inverter's drain beside its gate drop (PDW -0.18 V at PD's
  rise, +0.09 V at the wake's end), RUN beside RUNB (-0.12 V), the divider's top dv0 beside WAKE
  (-0.06 V), D1 beside GX0 (-0.14 V at ff_hot); lq_bias's PDB met2 0.2 um from PD's over 28 um
  (-0.12 V); lq_oneshot's own PD/WAKE gate, whose light PDWB went -0.14 V (WAKE's fall) or
  +0.12 V (PD's rise) with either stack order; WAKE itself, held by a 1 um nfet, -0.12 V at PD's
  rise once it drove lq_holdoff alone. Fixes: tracks reordered and spaced, drains and gate drops
  apart, PDW's inverter 2/1 um, lq_oneshot takes PDW from lq_holdoff (one enable gate and one
  MIM cap fewer), WAKE's nfet 2 um. A weaker WAKE nfet (0.42/0.5, to slow its fall) was tried
  and made WAKE -0.25 V. Left: lq_oneshot's RSTI dips to -0.12 V at ss_rclow as RSTN falls at
  set (its gate and drain drops beside RSTN's in the latch's two columns); pending.
- **quench_delay 4.28 ns at ss_cold on the drawn leaves** (a photon at the reset's start). The
  waveforms of one such photon (B 4.3 ns after RST rose, ss_cold, 3.0 V): the strong pulse holds
  the anode at 0.06 V against the avalanche until RLOW (0.84 ns) and the preset lets go at 1.30 ns;
  against the 12 um weak device the anode crawls to 0.5 V and Q rises only at 2.42 ns; then ABORT,
  the reset gate's fall (3.35 ns) and, behind the interlock, the pull-up's gate (3.89 ns): anode
  at 90 % at 4.20 ns. The strong pulse itself lasted about 1.6 ns, though the anode is below trip-
  after 0.3 ns. Fix: the weak device 6 um (4.28 -> 4.09 ns), the ALLOW sense pfet 4 um (4.06 ns),
  the pulse chain's inverters doubled, so RLOW comes sooner (3.65 ns). A 4 um weak device with a
  faster preset release gave 3.57 ns and was not taken (the smaller margin of a weaker hold for
  0.08 ns).
- **holdoff 35.3 % at ss_cold, 70 C, code 0** (the sweep's measure there, once it ran): the RC of
  a photon in the reset's tail starts only when the reset is cleared (1.9 ns after Q, against
  the anode's rise 1.55 ns after it), and a cycle's photon A, 81 ns after the previous cycle,
  holds off 0.7 ns longer than the long-armed one (the difference lies after the RC node's
  crossing; its cause is not found). With the shortest at ff_hot, 0 C (-24.3 %), code 0's span
  is 11.9 ns: within +-30 % only if centred. Fix: each code's cap cut by the fraction of its RC
  part that centres its longest and shortest (7.8 / 4.2 / 2.4 / 1.5 %): +27.5 / -28.9 % at code 0.
  The spread itself is unchanged.
- **VREF 178.8 mV at ff_hot** (lq_bias's row, at least 180 mV): the VREF resistor's 61.1 um set
  0.200 V at tt, and res_high_po's low corner at 70 C took 10.6 % off. The window is 18 % of
  200 mV wide and the resistor's corners span 17 %: fix, the resistor 62.3 um, so that its corners
  sit evenly in the window (signoff run of lq_bias.toml: 182.2 / 203.9 / 217.1 mV at ff_hot / tt /
  ss_cold, drawn).
- **The comparator_bias_cut fault's patch no longer applied** (found by `patch --dry-run` on a
  copy): commit 2b64efa changed the XHLD and XOS lines that the patch held as context. Fix: the
  patch made again against the present cells/lq_channel.spice (the same one-line change).
- **DR14 at lq_oneshot's TMX after the quench repair: 177 mV over VDD at ss_rclow** (stress bench,
  drawn leaves, commit 8fdd76f's cells): a photon at a reset's start now aborts the reset about
  6.5 ns in, as the 7 ns bound is running out (TMXB at mid-rail, TMX barely held by its 0.5 um
  inverter). ABORT, at the rail of the clear's pfet stack, dropped the stack's nodes with CLRB,
  and the on TMX pfet's channel (third in the stack) and TMX's track beside CLRB's drew TMX to
  -0.18 V. Fix: the stack's order TMX, QLD (the weakly driven timer outputs) at the rail, ABORT and
  PDW next to CLRB, the 32 fF cap moved to the node between TMX's and QLD's pfets, and TMX's track
  moved beside static nets only: TMX left the worst list (122 mV at ss_rclow, now lq_oneshot's RSTI
  at set, lq_control's QENB as Q rises in an abort, lq_holdoff's PDWB at the wake's end). Tried
  and dropped: RSTN's pfet at the rail of RSTI's pull-up: RSTI then waits for lb1's cap to charge
  at set, and went to -0.156 V.
  Also tried and dropped: WAKE's pfet at the rail of lq_holdoff's PDWB gate (PDWB -0.119 V and
  PDW against dv0 118 mV at ss_rclow, against -0.116 V before).
- **DR14, the rest of the stress figure on the drawn leaves** (stress bench at ss_rclow unless
  named; each worst device in turn, found by the stress post script's ranking of every 1.8 V
  device and the waveforms of its nodes). lq_oneshot's RSTI at set (-0.12 V): the latch pair's
  RSTI-RSTN coupling (2.9 fF extracted; 2.2 fF with the pair's gate drops moved away from the
  drains, most of the rest the devices' own poly beside their drain stripes); with that coupling
  zeroed in the extracted netlist RSTI left the list. Fix: TRIP's nfet 0.75 um, so RSTN falls more
  slowly (0.5 um cleared it too but lengthened the hold-off at ss_cold, 70 C, code 0 to 29.7 %;
  0.75 um gives 28.3 %; a MIM cap on RSTI would not fit the block's track plan). Then, each a weakly held
  node kicked by a neighbour's fast edge: TMX over VDD at a bounded reset's end (TMXB's pfet 0.5
  um), QLA at Q's fall in a reset (Q's nfet 1 um), QLD beside QLA and RSTB (their tracks moved),
  QLD as an abort meets the timer running out (QLD's nfet 1 um, ss_cold), lq_holdoff's PDWB at
  the wake's end (WAKE's nfet there 2 um), lq_control's WAKE at PD's rise then (its nfet 4 um),
  lq_control's QENB as Q rises in an abort before Y (TD's pfet and YB's TD nfet 2 um) and as Y
  rises (Y's pfet 6 -> 4 um, ff_hot). Result: 85.7 / 98.0 / 94.0 / 98.3 / 94.0 mV at tt /
  ss_cold / ff_hot / ss_rclow / ff_rchigh (at most 100), with lq_control still its schematic.
- **lq_control drawn: LVS short WDONE to ti1 (first drawing).** The caps rows are placed in
  sequence, so XCDD (under the nfets) came to the same x as XCTI (over the pfets) and their met4
  drops met. Fix: XCDD stands right of XCPR.
- **lq_control drawn: control_qen_delay 0.122 / 0.168 / 0.098 ns (first drawing).** All of it was
  wiring (with the wiring caps stripped, 0.124 ns at ss_cold): QENB carried 14.3 fF from seven
  drops across the channel, 3.2 fF of it to Q (Miller, twice as large). Fix: QENB on two tracks,
  one by each row, joined by one met2 link; QENB the series devices' first stripe; XMQNN4 beside
  XMQNN1 (0.112 / 0.153 / 0.090 ns).
- **lq_control drawn: DR14 211 mV at ss_rclow (first drawing).** Tracks packed for span alone put
  gate inputs beside their outputs (ABORTB 0.21 V over VDD as Q rose, 3.5 fF between them; ABORT,
  QON, QWA, PREB, HOLDB, TD and RSTB 0.10-0.16 V past a rail). Fix: each gate's inputs at one end
  of the channel and its output at the other (Q at the top, the outputs it drives at the bottom,
  and so for PUOFF/PREB, TDB/TD, SETB/HOLDB, RST/RSTB, ABORTB/ABORT, QWA/QWAB), pfet-only stack
  nodes at the top, nfet-only at the bottom, such gates' pfets and nfets in separate columns,
  spacer columns between unrelated gate and drain drops: 110 / 115 mV at ss_rclow / ss_cold on the
  schematic sizes of that time. Then, on this session's sizes, sizing alone (stress bench, each
  worst node's waveform): ABORT's nfet 2 um, rs1's keeper 2 um, SDRV's nfet 1 um, TWDB's pfet 0.5
  um, RSTRB's pfets 1.5 um: 96.9 / 133.3 / 102.0 / 114.5 / 106.9 mV at tt / ss_cold / ff_hot /
  ss_rclow / ff_rchigh (at most 100). Tried and dropped: QON's Q nfet 1 um (on1 against Q 111 mV at
  tt), QON's RSTB and WDONE pfets 2 um (QON 146 mV at ss_cold: RSTB's rise at the reset's end
  kicks QON through them), QON's Q and RSTB pfets 0.5 um with WDONE's 2 um (125 mV at tt), QWDB's
  pfet 0.5 um (no change at ff_rchigh). Left (DR14 open): QON, rs1, RSTRB and RSTR as an avalanche
  meets the reset's end (ss_cold), QENB in an abort (ss_rclow), TWD and ABORT (ss_rclow), QWD
  (ff_hot, ff_rchigh), PREB; each a weakly held node beside its own gate's inputs in the drawn
  wiring.
- **The hold-off 35.3 % at ss_cold, 70 C, code 0 once lq_control was drawn** (holdoff bench; 28.3 %
  with its schematic). The drawn wiring slowed the reset's start and the abort: RSTB's fall to
  YB's rise (which starts the pull-up's turn-off that the interlock waits for) went from 1.2 to
  1.9 ns, and ABORTB to ABORT from 0.23 to 0.57 ns, at ss_cold (stress bench waveforms); the
  worst hold-off is that of a photon in the reset, which counts the abort. Fix: YB's TD and RSTB
  pfets 4 and 2 um (1.3 ns), ABORT's pfet 3 um: 29.5 % there, -28.6 % at ff_hot, 0 C, code 0.
- **A hold-off read as 0.02 ns (99.9 %) at ss_rclow, 0 C, code 2** (CI run of 8fbce95): a photon
  0.5 ns after the reset's end lifted the anode against the weak device to exactly VDDH / 2 (1.5 V
  at 3.0 V), where it hovered within 1 mV for 0.05 ns before the pull-up took it up; the post
  script took the first 50 % fall after the 50 % rise, 0.3 mV below, as the hold-off's end (the
  true hold-off there: 34.4 ns, 21.0 % with the rest of the sweep). Fix: measure/timing.py's
  holdoff takes the first 50 % fall after the anode has reached 90 % of the rail (a test with such
  a wiggle added).
- **quench_delay 4.43 ns at ss_cold with lq_control drawn** (CI run of 8fbce95; 3.61 ns with its
  schematic): a photon in the reset's fall waits for TD (RLOW seen), Y and the abort's RSTRB, and
  the drawn wiring loads those nets (TD 24.6 fF, YB 16.2 fF, Y 12.2 fF, ABORTB 18.0 fF, RSTRB
  14.6 fF). Sizing rounds (quench bench, ss_cold, 3.0 V): YB's TD nfet and Y's pfet 3 um, RSTRB's
  pfets 3 / 2 um: 4.24 ns; TD's pfet 3 um and its latch's RLOW and REQ nfets 2 um: 4.10 ns (4.04
  ns at ss_rclow). Not met: the tracks of those nets are to be re-planned.
- **Code 0's hold-off +29.9 % at ss_cold, 70 C after those sizes** (holdoff bench; -28.1 % at
  ff_hot, 0 C): code 0's cap 5.19 -> 5.11 um: +28.8 / -28.8 %.
- **quench_delay 4.10 ns at ss_cold: the abort's path waited on the drawn tracks, not on Y**
  (quench bench's deck cut to one cycle, photon B 4.45 ns after RST rose, every node saved;
  ss_cold, 3.0 V). From RLOW: TDB 0.18 ns, PREB 0.53 ns, PRE 0.22 ns; from Q: ABORTB 0.15 ns,
  RSTRB 0.22 ns (0.09 / 0.22 / 0.11 / 0.08 / 0.14 ns on the schematic). Y was up 0.35 ns before Q
  and TD 0.8 ns before it: the photon waits for the preset's end (PREB, PRE) and for the abort
  (ABORTB, RSTRB). Cause: each pfet and each nfet of those gates reached its net across the 20 um
  channel (met2 drops: ABORTB 106 um, TD 94 um, TDB 87 um, RSTRB 64 um). Fix: TD, TDB, PREB,
  ABORTB, RSTRB and YB each on two tracks, one by each row, joined by one met2 link (as QENB);
  extracted wiring TD 24.8 -> 20.4 fF, TDB 19.1 -> 13.0, PREB 12.7 -> 9.4, ABORTB 18.1 -> 11.5,
  RSTRB 15.2 -> 9.4, YB 16.6 -> 13.1 (each the sum of the net's wiring capacitances): that cycle
  4.07 -> 3.88 ns. TDB to PREB was still 0.43 ns: PREB's TDB pfet 2 um: 3.73 ns. PRE's nfet 3 um
  gained 0.005 ns more: not taken.
- **DR14 after that split: TWD 107.5 mV over VDD at ss_rclow, QWD 106.6 mV at ff_hot** (stress
  bench; tt 96.9, ss_cold 99.4 mV). TWD, high after the 7 ns bound, rose as TWDB rose (TWDB's
  long gate drop beside TWD's drain drop, 2.0 fF); QWD, high at the wake's end, rose with WDONE on
  the next track (7.0 fF). Fix: TWDB and QWDB split, QWD's track between static PDB and an empty
  one (QWD-WDONE 2.6 fF): 96.6 / 100.0 / 96.5 / 100.3 / 96.7 mV at tt / ss_cold / ff_hot /
  ss_rclow / ff_rchigh, now TWA at the wake reset's start (WRSTB falling; XMTAP's WRSTB gate drop
  beside TWA's drain drop, 2.5 fF). TWA on a top track was tried: its nfet drop then ran beside
  the same WRSTB drop (2.8 fF), dropped; XMTAP's gate drop 1 um left of its source stripe instead
  (1.7 fF): 98.9 / 98.5 mV at ss_cold / ss_rclow, the worst QWA as Q falls in the wake reset
  (Q-QWA 1.55 fF) and on1 with QON as RSTB falls with Q high (QON-RSTB 2.1 fF, QON's three long
  pfet drops beside RSTB's gate drop). Fix: QWA and QON split (1.19 and 0.28 fF).
  Result (runs in the worktree, 2026-12-25 14:52-15:19 UTC, on one extraction): quench of a photon
  in the reset's fall 3.76 / 3.68 ns at ss_cold / ss_rclow, 3.0 V (quench bench; was 4.10 / 4.04);
  DR14 88.8 / 97.4 / 96.5 / 98.1 / 96.8 mV at tt / ss_cold / ff_hot / ss_rclow / ff_rchigh
  (stress bench; this block's worst REQ at tt and RSTB at ss_cold, as an abort ends the reset);
  hold-off at code 0 +28.2 % at ss_cold, 70 C and -28.9 % at ff_hot, 0 C (holdoff bench);
  control_qen_delay 0.150 ns at ss_cold, as before. The added link columns moved the labels of
  PRE, RSTR, RSTRB, QOUT and QEN 1.8-4.05 um right on their tracks (the others stay, PORT_X) and
  the block's right edge 4.95 um (8808 um2 in place of 8526).
- **CI still over 45 minutes (4027-4210 s)**: the spec stage is CPU-bound (22,216 s of simulation
  on 8 cores in the CI run of 9db926f: 100 holdoff runs 9,485 s, 10 quench runs 8,034 s, the
  longest 1,048 s at ss_cold, 3.6 V; 50 retrigger runs 2,842 s), and the planted faults run side
  by side, stuck_latch's 20 retrigger runs on a third of the cores (21 minutes of the faults' 1,280
  s). Tried: `reltol` 3e-4 in place of 1e-4 (quench bench, the drawn leaves): 330 s against 483 s
  at tt, 3.0 V, the figure 3.3149 against 3.3035 ns; the hold-off at ss_cold, 70 C, code 0 28.98
  against 28.8 %; but at ss_cold, 3.0 V the quench sweep's coverage check failed (largest step
  0.270 ns, at most 0.25: A's reset moved more from cycle to cycle), so 1e-4 stays. The quench
  sweep spends most of its cycles where the figure is 1.1-1.8 ns under its worst (ss_cold, 3.0 V:
  30 of 111 B photons meet the anode still held at VDDH and fire nothing; the worst is the first B
  that fires, as the anode starts to fall); a sweep fine only there would save about a third of
  the quench runs' time. Not done: CI stays over the 45 minutes (signoff/pending, layout).

## The channel's top (lq_channel drawn)

Found by `signoff run` of a scratch configuration listing lq_channel and its leaves (`--only
lock,drc,lvs,pex`) on the first drawn versions of layout/lq_channel.py; LVS matched at the first
run, every failure was DRC.
- **Via stacks too close to MIM bottom plates** (capm.2b_a, 1.2 um; Magic's capm.11, 1.34 um from
  a capm): the 1.2 um met3 pads of the power stacks on lq_control's and lq_oneshot's VSS rails
  (1.16 um from the caps under the rails), the VBN and PD stacks on lq_comparator (0.31 um from
  XCPB's and XCCL's plates) and the level shifters' VSS line in met3 (0.37 um under XCD's plate).
  Cause: pads sized for current, placed without the plates' 1.2 um. Fix: 0.5 um met3 pads on
  single stacks (the met4 pad stays 1.2 um for the via4); VBN's via2/via3 1.2 um further west on
  a met2 link, PD's stack moved onto XPC's gate bar 1.4 um above XCCL's plate, the shifters'
  VSS line 1.36 um under their plates.
- **via3 on lq_driver's tracks without its met3 enclosure** (via3.4, Magic's via3.5): the
  driver's tracks are 0.3 um high between their via2 pads. Fix: a met3 strip 0.38 um high along
  the whole track under each via3 (a pad alone left a 0.29 um notch beside the via2 pads, m3.2).
- **RSTS's stack 0.275 um from the reset's anode plate** (m3.3cd: 0.4 um from met3 wider than
  3 um). Fix: the via2/via3 0.475 um below the gate bar, on a met2 link.
- **via3s of the anode plates not enclosed by met4** (m4.3): the met4 was drawn from one
  horizontal slab of the reset's L-shaped plate while the vias filled the whole plate. Fix: the
  met4 is the plates' own polygons joined by the bridge and the bar.
- **A VSS stack on lq_control's rail against a cap's met4 drop** (m4.2, 0.29 um): its x (90.0)
  lay outside the clear run (87.45 - 89.95) read for it. Fix: 88.7. A VDD stack there (74.0)
  met Q's new rise at 75.0 in the same way: 72.0.
- **lq_oneshot's VDD strap 1.5 um from the VSS trunk** (m5.2, 1.6 um): the via4's 1.6 um met5 pad
  reached past the strap's end. Fix: the via4 0.1 um further west.
- **Top-level nets past DR14 through their neighbours in the channels** (stress row, VDD +
  100 mV; stress bench runs in the worktree on the first drawn top: over VDD 128 / 143 / 122 /
  178 / 122 mV at tt / ss_cold / ff_hot / ss_rclow / ff_rchigh, against 117.5 / 104.6 / 102.7 /
  107.9 / 107.4 with hand wire estimates in place of the top). Cause: one net a track, 0.4 um
  apart, with complementary and related nets side by side (RSTR-RSTRB 7.27 fF, ABORT-RST
  9.95 fF, PUOFF-QENB 6.23 fF, QOUT-PD 5.51 fF in the extraction), and long met4 drops of
  different nets side by side: Q's and RSTB's into lq_holdoff 1.4 um apart (Q-RSTB 10.18 fF),
  RLOW, RSTR, PUOFF and QENB rising 2.2 um apart through lq_driver (RLOW-RSTR 3.35 fF), the
  level shifters' input pairs 1.3 um apart. Fix (layout/lq_channel.py): both channels re-planned
  as slots with a VSS shield between every two signal tracks (joined on a met4 comb onto the
  VSS trunk), related nets three or more slots apart, Q with an empty slot each side; drops moved
  to the far ends of the leaves' port tracks, VSS lines in met4 hung from the shields between
  the drops that still run side by side, the shifters' input pairs jogged 6 um apart; lq_control
  and lq_oneshot 12 um higher, lq_holdoff 20.8 um higher. Extraction after: RSTR-RSTRB 3.10,
  ABORT-RST 0.75, PUOFF-QENB 0.45, QOUT-PD none, RLOW-RSTR 0.17, Q-RSTB 4.29 fF (3.67 of it
  between lq_holdoff's own Q and RSTB port tracks). Stress bench runs in the worktree after:
  104.96 / 124.26 / 101.98 / 159.40 / 105.20 mV; every one of these worst devices is inside
  lq_control or lq_holdoff (xctl_req, xhld_runb, xctl_qwd, xctl_qon, xctl_qwd). The worst
  top-level net against the rails: RLOW 65.7 (tt), RLOW 70.4 (ss_cold), RSTB 66.5 (ff_hot),
  RLOW 102.8 (ss_rclow), RSTB 64.4 mV (ff_rchigh). RLOW at ss_rclow is still over: its couplings
  at the top are 0.9 fF in all now; the kick is the Miller coupling inside the leaves it drives
  (RLOW-tdb 2.13 fF in lq_control's own extraction, RLOW-dbl 1.31 fF in lq_driver's), open.
- **Q's drawn wiring** (quench figure at tt, 3.0 V, 3.30 ns with the hand estimate, 3.43 ns
  with the first drawn top): Q in all 80.05 fF, 25.53 fF of it to ground; its largest
  couplings to switching nets RSTB 10.18, PRE 3.83, RST 3.06, QEN 1.84 fF. Fix: Q in shielded slots with
  an empty slot each side, its drops away from other nets' drops (RSTB enters lq_holdoff 21.6 um
  from it, a VSS line between Q's and QEN's drops into lq_control), its rise through lq_control
  at the west end of the control's Q track, the lowest signal slot of the upper channel. After:
  82.57 fF in all, 41.97 fF to ground; RSTB 4.29, RST 1.16, QEN 0.98, PRE 0.93 fF. The quench
  bench run in the worktree (tt, 3.0 V) gives 3.455 ns, 0.025 ns slower than the first drawn
  top: the shields turn Q's coupling into load to ground and add 2.5 fF in all; still open. Its
  length is set by the floor plan: lq_oneshot's ports lie 52 um under its top edge and
  lq_holdoff's 38 um over its bottom edge, so Q's drops into them are 55.5 and 57.7 um of met4.
- **RSTB shorted to VDD in the re-plan** (LVS: rstb's devices on port VDD): RSTB's rise into
  lq_oneshot moved to its track's west end (x 0.15 of the oneshot) ran through the met4 pad of
  the VDD stack on the oneshot's rail at x 0.8, a top-level shape the leaf's clear columns do not
  show. Fix: the rise at x 1.95, 0.3 um clear of the pad, and a VSS line between it and ABORT's.
- **Q's rise through lq_control at x 71.1 of the control** (m4.2, Magic's met4.2): 0.3 um
  spacing to a met4 shape of the control was not met there. Fix: x 73.2.
- **The reset's loop across the floor plan** (bench runs on this branch before lq_control's
  re-plan was merged: quench at ss_cold, 3.0 V 4.10 -> 4.30 ns against a limit of 4; the
  hold-off's worst at ss_cold, 70 C, code 0 +28.8 -> +36.4 % against 30): lq_oneshot stood left
  of lq_control, so ABORT, RST, RSTB, PDW, TRIP and Q's branch ran 100 - 220 um each (extraction
  at 91f53b6: ABORT 52.6, RST 41.2, RSTB 57.1, PDW 53.7, TRIP 23.6, Q 82.4 fF in all) and the
  abort crossed the floor plan twice. Fix: lq_oneshot over lq_control, mirrored in x, its RST and
  ABORT down to a middle channel over the control's ports, TRIP, PDW, RSTB and Q up to the upper
  channel under lq_holdoff's ports; lq_holdoff 56.8 um higher and 59.8 um to the right. After:
  ABORT 24.7, RST 18.4, RSTB 40.6, PDW 36.7, TRIP 13.2, Q 75.9 fF (WAKE 34.7 -> 51.6 and PD
  99.4 -> 117.2 fF: they now come down 110 um beside each other right of the oneshot) Bench runs in the worktree after: the hold-off at code 0 +32.0 % at ss_cold, 70 C
  (still over 30: open) and -27.3 % at ff_hot, 0 C; stress 83.1 / 97.0 / 93.0 / 99.4 / 93.0 mV
  (tt / ss_cold / ff_hot / ss_rclow / ff_rchigh), each worst inside a leaf; the quench at
  ss_cold, 3.0 V 3.98 ns (limit 4, a photon in the reset's fall).
- **The middle channel's top shield under the oneshot's bottom caps** (capm.2b_a: met3 1.2 um
  from a MIM bottom plate; Magic's capm.11: 1.34 um from the cap): the oneshot stood 0.61 um
  over the shield, under its TN cap (XCT). Fix: the oneshot 0.8 um higher (1.41 um clear).
- **Tracks of no length** (m3.6, met3.6: met3 area under 0.24 um2): RST's drops into the middle
  channel and RSTB's into the upper one meet the track at one x, which left only the via3 pad
  (0.16 um2). Fix: such a track is drawn 0.8 um long.
- **RSTB shorted to VSS** (LVS: rstb's devices on port VSS): RSTB's drop into lq_holdoff at its
  local x 62.3 ran through the met4 pad of the VSS stack on the holdoff's rail at x 62. Fix: the
  drop at x 58.5, between the stacks at 55 and 62.
- **The oneshot's timer resistor under the holdoff** (the plan's first cut, found before
  drawing): lq_oneshot's XRT stands 37 um over its top caps; with the upper channel over those
  caps and lq_holdoff right over the channel, the resistor ran into the holdoff's row. Fix:
  lq_holdoff's bottom edge 1.2 um over the resistor's top, the upper channel right under the
  holdoff (the oneshot's rises cross the empty 24 um between them).
- **The drops and stacks on lq_control's tracks after its re-plan** (DRC m3.6, m4.2; LVS: RLOW on a
  cap's top plate): lq_control's re-plan moved five of its ports and its cap drops, while the top
  placed its vias at fixed x on the old tracks (RSTRB, RSTR, QENB, QEN, Q, PRE), a VSS stack met
  QOUT's moved drop, and RLOW's drop at its label now touched a cap drop 0.45 um further east.
  Fix: each via at the same place on its new track (its end, as before), the VSS lines between
  drops and the stack moved with them, RLOW's drop at the track's east end (checked against the
  control's met4 and capm in a column the drop's width plus spacing wide).
- **The hold-off over 30 % at ss_cold, 70 C once the top was drawn** (holdoff bench, code 0):
  +36.3 / -26.4 % with lq_oneshot far from lq_control (the reset's start and the abort both
  crossing the floor plan), +32.0 / -27.3 % with lq_oneshot over lq_control; codes 1-3 +30.9 /
  -26.2, +29.6 / -26.0, +28.7 / -26.0 %. The spread (59.3 points at code 0) fits in the 60 the
  row allows, so each code's cap was re-centred (cells/lq_holdoff.spice): +29.0 / -29.1, +27.8 /
  -28.1, +27.3 / -27.4, +26.9 / -27.1 % at codes 0-3.
- **The holdoff, retrigger and wake benches do not run on the schematic any more** (`signoff sim
  ... --schematic`, after the channel's extraction joined the benches): their decks read leaf
  nodes by the flat extraction's names (xch.xdrv_pug, xch.xhld_rcn), which the hierarchical
  schematic has not, and the hierarchical name is not found in the extraction either (a wake run
  on the extraction with xch.xdrv.pug stopped with "no such vector"). Not mended: the rows are
  judged on the extraction; `signoff/pending`, `schematic_benches`.

## The first hold-off after a wake (issue 15)

Found by the wakehold bench (row `wake_first_holdoff`: codes 0 and 3, every corner at 0 and
70 C, VDDH 3.0 and 3.6 V, one photon 2 ns after the wake reset lets go and one whose avalanche
starts in its tail), run with `signoff sim` on the drawn channel's extraction.
- **The first hold-off after a wake up to 41 % short at ff_hot** (on 3656107's cells: 23.5 /
  28.7 / 40.7 / 28.3 / 19.3 % at tt / ss_cold / ff_hot / ss_rclow / ff_rchigh, the worst at
  ff_hot, code 0, 0 C, 3.6 V, the photon 2 ns after the wake reset). Cause: lq_holdoff's VTH
  divider was switched by PDW = PD or WAKE, so it started only as the wake ended; on the drawn
  block VTH carries about 32 fF of wiring (to VSS and the decoder lines) that the compensation
  caps do not count, so VTH started at about 0.7 of its value and took about 100 ns to settle.
  VTH / VDD at the avalanche's onset was 0.43-0.45 for the photon after the wake reset and 0 V
  for the one in its tail (the divider still off), against 0.625. `wake_holdoff` (code 3, one
  photon 10 ns after the wake reset, each corner at its own temperature) read 29.9 % and passed.
  Fix: the divider switch's gate on PD alone (XMDVS): the divider starts at PD's fall and settles
  in the wake's bias settle (121-235 ns to the wake reset's end over the corners); VTH / VDD is
  0.621-0.623 at the onset.
- **With VTH settled, a photon in the wake reset's tail gave a hold-off 46 % long at ss_cold,
  70 C** (code 0, 3.0 V, the photon 1 ns after the anode fell through 10 % of VDDH: 29.2 ns; one
  halfway through the tail, after the wake's own 1.6 ns timer had ended the reset, +33.6 %).
  Cause: lq_holdoff's RC runs only once WAKE falls, and an avalanche that aborts the wake reset
  (ABORT) reached WAKE only through ENDB, SETW and the WDONE latch, whose slow nodes (32 fF caps
  and 0.5 um pull-downs, DR14) took 3.8 ns there, then through lq_holdoff's enable NOR and RUNB:
  the RC started 4.4 ns after the anode's rise, where after a photon in any other reset's tail
  (ABORT clears lq_oneshot directly) it starts about 1 ns after it. The divider starting from
  0 V had hidden this: the same low VTH shortened the hold-off by about as much. Fix: WAKE =
  NOR(WDONE, ABORT) in lq_control (XMWKA, XMWKB; a column of its own in layout/lq_control.py,
  the columns right of it and the top's routes to them 1.58 um further right): the RC of a tail
  avalanche starts within 1 ns of the anode's rise, 25.40 ns (+27.0 %) in the same case. Row
  after both fixes (wakehold bench runs in the worktree, 2026-12-26): 8.8 / 27.0 / 27.4 / 21.1 /
  22.7 % at tt / ss_cold / ff_hot / ss_rclow / ff_rchigh.
- **Q's rise into lq_control on a VDD stack** (LVS: q's devices on port VDD): with lq_control's
  columns 1.58 um further right, the top's via on Q's track at local x 84.3 landed on the VDD
  stack that moved to 83.58. Fix: Q's rise moved with the columns, to 85.88.
- Not a failure, seen on the way: the stress row's miss at ss_cold (113.0 mV over VDD at
  lq_oneshot's TMX in the CI run of 7e52604) is gone. With the divider switch's 8 um gate off
  PDW (lq_oneshot's clear then sees PDW alone), the stress bench read 95.8 mV at ss_cold in the
  worktree; with WAKE's NOR too, 81.5 / 95.2 / 93.0 / 98.8 / 93.0 mV at tt / ss_cold / ff_hot /
  ss_rclow / ff_rchigh (`signoff run --only lock,spec` in the worktree). Which coupling the lighter
  PDW removed was not traced.
