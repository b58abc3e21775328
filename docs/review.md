# Review table

Each finding of the plan's design review (DR1 to DR14, `design-review.md` of the specification's
folder) and of its second review (issue 4, cases 1 to 3), with the bench, row or run that shows it
fixed and its state. "Met" means the row is met on the schematic at every corner in the sign-off
run named in the README's table (no layout exists yet, so no row is judged on an extracted
netlist); "pending" rows stand in `signoff/pending`.

## Design review (DR1 to DR14)

| id | fix in the design | shown by | state |
|---|---|---|---|
| DR1 | Diode bench model with V_EX = VDDH - 50 mV (`benches/spad.spice`): the quench rail takes the excess bias below zero and the latch clears. | Row `latch_at_reset` (retrigger bench: latch state when RST rises, every corner, sel 0 and 3, vddh 3.0 and 3.6); the quench bench prints it too. Fault `stuck_latch` (`tests/faults/stuck_latch.patch`) must fail that row. | met; fault run by `signoff run` |
| DR2 | Interlock in the VDDH domain (`lq_driver`): RSTG = NOT NAND3(RST_H, pull-up not asked, pull-up sensed off by a replica); the pull-up's NAND waits for RSTG sensed low by a replica of the reset gate. | Row `interlock_overlap` (retrigger bench, < 0.3 ns; 0 ns measured). Fault `interlock_removed` (the reset gate follows RST_H alone) must fail it. The wake reset goes through the same interlock: row `wake_interlock_overlap` (wake bench, from the release to the end of the wake reset). | met; fault run by `signoff run` |
| DR3 | RST is a one-shot of its own (`lq_holdoff`): it ends when Q has been 0 for about 2 ns, or after a bounded width (about 6 ns at tt, 8.4 ns at ss_cold) with Q still 1; the RC is restored during RST, so a comparator still tripped starts a fresh hold-off. | Row `held` (held bench: an avalanche held on through reset; RST must pulse and never stay high beyond 20 ns). | met |
| DR4 | The same one-shot: RST falls after Q has been low for a delay, so it tracks the real reset path; its width is bounded for DR3. | Row `reset_after_q` (retrigger bench: RST-fall minus Q-fall >= 1 ns); row `spurious`. | met |
| DR5 | retrigger counts rising edges of Q, QEN and the anode, not only anode crossings; wake counts only a QOUT pulse with onset-to-90 % <= 4 ns followed by re-arm; the passive path has a 0 V probe whose measured current is subtracted. | Rows `spurious`, `wake`, `pd_current`. Faults: `stuck_latch` and `interlock_removed` as above; the comparator-bias-cut fault is not written yet (pending). | met; one fault pending |
| DR6 | The anode is held at VDDH until the bias-settle timer ends (`lq_control`); the wake reset is the last step and un-blanks QOUT. | Row `wake`; row `wake_photon` (one photon 10 ns after the wake reset: first valid quench within 300 ns). | met |
| DR7 | The comparator has its own tail mirror from VBN with a PD switch; VBN stays alive while IBIAS flows. | Row `pd_current` (IBIAS on, 10 uA); row `shared_bias` (two-channel bench, one channel asleep). | met |
| DR8 | The hold-off rows run at 0 C and 70 C at every corner (locked). | Rows `holdoff` (and `model_holdoff`, pending until the model exists). | holdoff met; model_holdoff pending |
| DR9 | Charging and switch resistance under 1 % of R; each code's cap trimmed on the whole channel's hold-off at the anode; the holdoff bench prints the RC part and the fixed part. | Row `holdoff`; `rc_part_ns` and `fixed_part_ns` printed at every corner. | met; the fixed part is 3.4-8.4 ns, not small: see `docs/failures.md` |
| DR10 | Comparator up to 100 uA (84 uA at tt), the quench path through the shifter's fast falling edge. | Row `quench_delay` on the schematic at every corner and vddh; the extracted netlist does not exist yet. | met on the schematic; extracted pending |
| DR11 | trip and hysteresis run on lq_bias + lq_comparator only; benches start from a released power-down. | The time of each `.ci/run`, in the issue's closing note. | measured |
| DR12 | Both level shifters come up with OUT = 1, OUTB = 0 with VDD absent (fixed MIM caps and a keeper); the driver reads OUTB of both and the reset shifter takes its inputs swapped, so the VDDH domain powers up with the pull-up on and the reset off. | Row `powerup` (both supply orders: armed time before PD release = 0). | met |
| DR13 | Gate-and-count logic. | Not built yet. | pending (`gate-and-count`) |
| DR14 | The input pair's n-well on its common source; the clamp's gate is pulled to 0 V and its output held at 0 V in power-down; stack orders and small caps keep every internal node of the logic within the rails (`docs/failures.md`). | Row `stress` (stress bench: largest voltage across two terminals of every 1.8 V device, less VDD, <= 100 mV, over wake, two cycles and power-down). | met (88.6-94.2 mV: thin margin at ff_hot) |

## Second review (issue 4)

| case | what was found in the plan | what the design does | shown by | state |
|---|---|---|---|---|
| 1 | A photon during reset gave a second quench but, with QOUT = Q, no second QOUT pulse. | QOUT = Q and not RST and not PD and not blanking (`lq_control`). In this design the reset device (35 ohm) holds a fired anode near 0.1 V, below trip-, so Q falls anyway and the avalanche re-quenches when the reset lets go; either way each quench has its own QOUT edge. | Row `photon_in_reset` (resetphoton bench: quenches minus QOUT pulses = 0, and it fails if no photon fired during RST). | met |
| 2 | The hold-off ran during the wake, so the wake reset could come early or leave the RC half charged. | lq_control's WAKE holds lq_holdoff's RC restored and its one-shot cleared from PD until the wake reset ends; QEN stays on until the wake reset starts. | Row `wake_holdoff` (wake bench, code 3: the first hold-off after the wake is a full one) and row `wake`. | met |
| 3 | One channel's power-down removed the VREF that a second channel shares. | lq_bias's PD is a separate "all channels down" input; lq_frontend brings it out as PDALL (tie it to PD with one channel, to the AND of the PDs with two). | Row `shared_bias` (two-channel bench: channel 2 awake while channel 1 sleeps, no spurious quench, VREF held). | met |

## Review of the first cut (issue 6)

The repairs R1 to R12 of the first cut's review, each with the run that shows it. "Spec run"
is the sign-off run named in the README's table; scratch runs are `signoff sim` of one bench at
the named corner.

| id | repair | shown by | state |
|---|---|---|---|
