# Review table

Each finding of the plan's design review (DR1 to DR14, `design-review.md` of the specification's
folder) and of its second review (issue 4, cases 1 to 3; issue 15's finding under them), with the
bench, row or run that shows it fixed and its state. "Met" means the row is met at every corner in the sign-off run named in the
README's table, on the drawn channel's extraction (lq_channel, issue 7) unless the row says
otherwise; "pending" rows stand in `signoff/pending` with their figures.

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
| DR10 | Comparator up to 100 uA (84 uA at tt), the quench path through the shifter's fast falling edge; lq_control's abort and preset nets on two tracks each, lq_oneshot drawn over lq_control (issue 7). | Row `quench_delay` on the drawn channel's extraction at every corner and vddh, the reset-tail sweep included. | met (3.98 ns worst, ss_cold 3.0 V: 0.02 ns to spare) |
| DR11 | trip and hysteresis run on lq_bias + lq_comparator only; benches start from a released power-down. | The time of each `.ci/run`, in the issue's closing note. | measured |
| DR12 | Both level shifters come up with OUT = 1, OUTB = 0 with VDD absent (fixed MIM caps and a keeper); the driver reads OUTB of both and the reset shifter takes its inputs swapped, so the VDDH domain powers up with the pull-up on and the reset off. | Row `powerup` (both supply orders: armed time before PD release = 0). | met |
| DR13 | Gate-and-count logic. | Not built yet. | pending (`gate-and-count`) |
| DR14 | The input pair's n-well on its common source; the clamp's gate is pulled to 0 V and its output held at 0 V in power-down; stack orders and small caps keep every internal node of the logic within the rails; drawn blocks with inputs and outputs apart, the channel's signals between VSS shields (`docs/failures.md`). | Row `stress` (stress bench: largest voltage across two terminals of every 1.8 V device, less VDD, <= 100 mV, over wake, two cycles and power-down). | met: 81.5-98.8 mV over VDD (98.8 at ss_rclow: thin) |

## Second review (issue 4)

| case | what was found in the plan | what the design does | shown by | state |
|---|---|---|---|---|
| 1 | A photon during reset gave a second quench but, with QOUT = Q, no second QOUT pulse. | QOUT = Q and not RST and not PD and not blanking (`lq_control`). In this design the reset device (35 ohm) holds a fired anode near 0.1 V, below trip-, so Q falls anyway and the avalanche re-quenches when the reset lets go; either way each quench has its own QOUT edge. | Row `photon_in_reset` (resetphoton bench: quenches minus QOUT pulses = 0, and it fails if no photon fired during RST). | met |
| 2 | The hold-off ran during the wake, so the wake reset could come early or leave the RC half charged. | lq_control's WAKE holds lq_holdoff's RC restored and its one-shot cleared from PD until the wake reset ends or an avalanche aborts it; QEN stays on until the wake reset starts. | Row `wake_holdoff` (wake bench, code 3: the first hold-off after the wake is a full one) and row `wake`. | met |
| 3 | One channel's power-down removed the VREF that a second channel shares. | lq_bias's PD is a separate "all channels down" input; lq_frontend brings it out as PDALL (tie it to PD with one channel, to the AND of the PDs with two). | Row `shared_bias` (two-channel bench: channel 2 awake while channel 1 sleeps, no spurious quench, VREF held). | met |
| 15 | The first hold-off after a wake was up to 41 % short: VTH's divider started only at the wake's end. | Divider switched by PD alone; WAKE = NOR(WDONE, ABORT). | Row `wake_first_holdoff` (wakehold bench). | met |

## Review of the first cut (issue 6)

The repairs R1 to R12 of the first cut's review, each with the run that shows it. "Spec run"
is the sign-off run named in the README's table; scratch runs are `signoff sim` of one bench at
the named corner.

| id | repair | shown by | state |
|---|---|---|---|
| R1 | The comparator's own noise joins the estimate: benches/noise.spice runs a second .noise pass at the trip point (the anode 3 mV below DC trip+ on the armed branch) and refers the comparator's devices (all but the clamp) to the anode by the first stage's AC gain; `trip_margin_sigma` and `false_trigger_log10_hz` include it, and the rate stays labelled an estimate from .noise. | Own row `trip_margin_sigma` (at least 10): 576 at tt, 650 at ss_cold, 483 at ff_hot, 513 at ss_rclow, 628 at ff_rchigh (input-referred noise 378 uV rms at tt, of which the comparator 278 uV) in the spec run. | met |
| R2 | Cell headers hold the ports and one paragraph of operation; the histories are in `docs/failures.md`, the reasons beside the devices. lq_control's old sentence about PUOFF is gone, and PUOFF is used by lq_control (it starts the comparator's preset, PRE); the stale 6.1 mV is gone from lq_comparator. | The headers of the ten cell files, read through at the end of the issue (one stale pulse width in lq_reset's header was then corrected); `grep` finds no 6.1 mV in `cells/`. | done |
| R3 | PD, PDALL, SEL0 and SEL1 reach the channel through the kit's sky130_fd_sc_hd__buf_2 powered from VDD (`benches/drive.spice`, included by every channel deck), not from ideal sources. | Every bench of the spec run; buf_2 (and twochannel's and2_1) are simulated from the kit's layout, extracted (`parasitics = "c"` in signoff/lecquen.toml). | done |
| R4 | Hand-estimated wire loads on Q (20 fF), QENB_H and RST_H (8 fF each), RSTG and RSTS (10 fF each), VREF (15 fF) and PUG (15 fF, in lq_driver) beside the anode's 0.2 pF (`cells/lq_channel.spice`, about 0.13 fF per um); each goes when its block is drawn and extracted. | The channel's top is drawn (`layout/lq_channel.py`) and every channel bench simulates its flat extraction; the estimates are gone, but for the 0.2 pF of pad and route beyond the anode pin, now in the bench diode (`benches/spad.spice`). | done (issue 7) |
| R5 | rearm_margin is trip- less the anode's peak after re-arm, trip- read in the same run and sample (slow ramps within the first hold-off), at least 100 mV. Own rows at tt over 30 fixed-seed samples: `rearm_margin_mc`, `holdoff_mc` (codes 0 and 3) and `hysteresis_mc` (stretch). `make mc` runs trip_sigma over 300 samples. | Row `rearm_margin`: least per corner 183 mV at tt, 194 at ss_cold, 165 at ff_hot, 141 at ss_rclow, 224 at ff_rchigh. `rearm_margin_mc`: 170-199 mV over the 30 samples. `holdoff_mc`: 0.23-8.95 % over 2 x 30 samples. `hysteresis_mc`: 18.0-37.1 mV, sample 15 under 20 mV. `make mc` (300 samples at tt, run on the cells of commit 4607e72): trip sigma 6.81 mV (50-sample row: 4.89 mV); hysteresis 11.9-48.8 mV, 37 of 300 samples outside 20-40 mV. | met; hysteresis_mc (stretch) missed, in `signoff/pending` |
| R6 | `make crossings` (`signoff/crossings.toml`): quench, retrigger, holdoff and wake at sf and fs with res and cap both high and both low at 0 and 70 C, ss at 70 C and ff at 0 C, both VDDH ends; outside CI. | `signoff sim signoff/crossings.toml` per bench (what `make crossings` runs, split by bench and corner to use the cores; from commit 2aa3048, whose cells and decks are those of 4607e72; 2026-12-24), 12 corners x both VDDH: retrigger (48 runs) and wake (24) met every row (rearm_margin at least 143.9 mV, sf_rclow_0; reset_after_q at least 1.41 ns, ff_rclow_0; wake 252 ns, wake_photon 258 ns and wake_holdoff 29.6 %, all at fs_rchigh_70, 3.0 V). quench (24 runs; the figures read from each run's post.log, as the first run was stopped before its table and sf_rchigh's four runs were re-run): 2.51-3.76 ns where measured (worst ss_rchigh_70, 3.0 V); refused at fs_rclow_0 3.0 V and fs_rchigh_0, both VDDH. holdoff (96 runs): 12.96-28.3 % at sf_rclow, sf_rchigh_70, fs_rclow_70, fs_rchigh_0 codes 1-3, ss at 70 C and ff at 0 C; 29.2-31.3 % at fs_rchigh_70 (6 over 30 %, the first cut's +46.5 % there); 59-151 % at fs_rclow_0 codes 0-2 and refused at fs_rchigh_0 code 0 (the channel locks into aborted resets at fs, 0 C); refused at all of sf_rchigh_0 (the hold-off comparator fires as it wakes). Causes in `docs/failures.md`. Issue 7 repaired the three (`docs/failures.md`, "The crossings' three misses, repaired") and re-ran parts of it on the schematic, with the repairs in but before lq_holdoff's caps were resized for its drawn block (the cells of commit d0f2fab otherwise; the fs_rchigh_0 quench already without lq_driver's CWPUG): quench at fs_rclow_0 3.0 V (3.20 ns) and fs_rchigh_0 (3.35 / 3.06 ns); holdoff at all twelve corners for codes 0 and 3 (long-armed photon) and with the sweep at fs_rchigh_70 and sf_rclow_0 (all codes, at most 29.3 %), sf_rchigh_0 and ff_rclow_0 (codes 0 and 3, at most 27.8 %). Not re-run: the rest of `make crossings`, and any crossing on the drawn blocks. | the three misses repaired where re-run; the whole run stays in `signoff/pending` (`crossings`) |
| R7 | Comparator faster on both edges (smaller pair and loads, 90 uA tail, a stronger second-stage pull-up throttled by the input while the anode is held, a half keeper on its first output). | Quench bench, first onset to quench at ss_cold, 3.0 V: 2.15 ns before, 1.91 ns in the spec run. The aim of 1.8 ns is not reached: the shifter and driver were not resized. | no row lost; aim not reached (`quench_delay_2ns` in `signoff/pending`) |
| R8 | The pdcurrent bench prints `ipd_with_bias_na`, the power-down current with IBIAS counted (no limit), beside the row, which excludes the diode's passive path; the README's notes say what flows where. | pdcurrent in the spec run: `pd_current` 8.98 nA at ff_hot (VDD and VDDH, the passive path taken out), `ipd_with_bias_na` 10009 nA (IBIAS, 10 uA, flows into lq_bias's diode while PD = 1). | done |
| R9 | The avalanche ends the reset: a strong 96 um pulse takes the anode down, then a weak 12 um holder, against which an avalanche holds the anode above trip+; the comparator is preset during the pulse (PRE) and decides again at its end, and Q = 1 then drops the reset request at once under the interlock (ABORT). The quench bench sweeps photon B from RST rising to 5 ns after RST falls in 0.15 ns steps, one cycle an offset; `onset_to_quench_ns` is the worst of the long-armed photon and the sweep, falling and re-armed printed apart with their charge. | Row `quench_delay` in the spec run, worst per corner (falling / re-armed, vddh 3.0 V): 3.19 / 2.71 ns at tt, 3.54 / 3.05 at ss_cold, 2.81 / 2.32 at ff_hot, 3.40 / 2.97 at ss_rclow, 3.18 / 2.75 at ff_rchigh (3.6 V is faster at each corner); charge up to 9.13 pC falling, 7.95 pC re-armed; before the repair 9.2 ns falling and 6.9 ns re-armed at ss_cold. Rows `held`, `reset_after_q` and `spurious` met. | met (the 2 ns stretch is not) |
| R10 | The diode model's latch has positive feedback and settles at 0 or 1; avalanches are counted by the model's current (`benches/spad.spice`). | Row `latch_at_reset` (about 1.7e-18 at every corner) and every bench that counts avalanches in the spec run. | done |
| R11 | lq_holdoff compares the RC node with 5/8 VDD from a res_high_po divider in a comparator powered while the timer runs; a restore switch across each cap; each code's cap centred on the RC's own spread, the taps' parasitics counted. The holdoff bench also sweeps a photon across the reset and counts the hold-off that follows it. | Row `holdoff`, 40 values: 1.39-6.74 % at tt, 22.4-28.3 at ss_cold, 23.7-27.9 at ff_hot, 16.8-25.1 at ss_rclow, 13.0-25.7 at ff_rchigh (53.7 % at ff_rchigh before the repair); `wake_holdoff`: 2.8-3.4 % at tt, 19.6-20.4 at ss_cold, 22.5-23.1 at ff_hot, 24.3-25.0 at ss_rclow, 24.6-25.3 at ff_rchigh. | met |
| R12 | The stress bench's worst nodes fixed at their cause (sizes and orders in lq_oneshot and lq_control; one 18 fF cap on the one-shot's qa1 where no order served); on the drawn channel, lq_control's nets re-planned and the channel's signals shielded. | Row `stress` on the drawn channel's extraction. | met: 81.5 / 95.2 / 93.0 / 98.8 / 93.0 mV at tt / ss_cold / ff_hot / ss_rclow / ff_rchigh |
