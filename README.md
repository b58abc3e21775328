# Lecquen

Lecquen is an active-quench-and-reset front end for one single-photon avalanche diode (SPAD) on
SKY130, for a wrist-worn photoplethysmography (PPG) chip that arms its detector only during each
LED flash. A comparator with hysteresis watches the SPAD's anode; when an avalanche lifts it past
the trip point, a tristate driver of 3.3 V devices drives the anode to the 3.3 V rail, taking the
excess bias below zero; an RC hold-off of 20, 30, 40 or 50 ns then ends in a reset that pulls the
anode back to ground and re-arms the diode. One QOUT pulse leaves per quench. The technique is the
one of *An eight-channel APD quenching circuit ASIC* (section "Integrated version"): a two-stage
comparator whose hysteresis is set by the ratio of positive-feedback to diode-connected loads, an
RC delay ending in a signal-recovery inverter, a tristate quench driver and a reset transistor.

This is the first cut: every block is hand-written SPICE on the kit's devices, simulated as a
schematic. There is no layout, no Verilog-A model and no gate-and-count logic yet; those parts,
and every row that needs them, stand in `signoff/pending`.

## Block diagram

```
IBIAS -[lq_bias]-- VBN, VREF (shared with a second channel; PDALL powers it down)
                      |
ANODE -+-[clamp]->[lq_comparator]- Q ->[lq_control]- QOUT ->
       |          (own mirror, PD)  |   ^   |  |
       |                            v   |   |  +- QEN/QENB, RSTR/RSTRB
       |                     [lq_holdoff]   |        |
       |                      RC taps, SEL1:0, recovery inverter, one-shot RST
       |                                            v
       |                      [lq_level_shifter] x2 (1.8 V -> VDDH, fast falling edge used)
       |                                            |
       +-[lq_driver: pre-buffer, interlock, pull-up to VDDH]<-+ PUOFF (sensed back)
       +-[lq_reset: nfet_g5v0d10v5 to VSS, gate RSTG from the interlock]
```

Pins of `lq_frontend` (`cells/lq_frontend.spice`): ANODE, IBIAS (10 uA bench current into the pin),
PD (1 = this channel powered down: anode held at VDDH), PDALL (the bias's power-down, "all channels
down": tie to PD with one channel), SEL1 SEL0 (hold-off 20/30/40/50 ns for code 0..3), QOUT, VDD
(1.62-1.98 V), VDDH (3.0-3.6 V), VSS.

## Results

RESULTS_TABLE

## Set-up and use

Two commands do all of it on a fresh machine of this project's kind (ngspice, the SKY130 kit
under `$PDK_ROOT` and `signoff` installed):

    make bench        # the whole channel against the diode model at tt (CORNER=ss|ff, TEMP=0..70)
    make test         # measurement tests (pytest), then the whole sign-off run

`make sweep HOLDOFF=3` runs one hold-off setting; `make layout`, `make model` and `make dutycycle`
are not built yet and say so. `.ci/run` installs what the tests import (pytest, NumPy, in a venv
of its own) and calls `make test`.

## Sign-off

The project needs `signoff`, its sign-off tool: `signoff run signoff/lecquen.toml` judges every
row of the specification (the locked limits, `signoff/lecquen.limits.toml`) and the project's own
rows (`signoff/lecquen.toml`) over the corners. Only **SIGNOFF PASS**, its last line, is signed
off. Until then the run ends SIGNOFF OPEN, and `signoff/pending` lists what is not met or not
built, with its figure and reason; `.ci/run` prints that list.

## Repository

- `cells/`: one block a file (lq_bias, lq_comparator, lq_level_shifter, lq_driver, lq_reset,
  lq_holdoff, lq_control) and the wrappers lq_channel and lq_frontend that the decks include.
- `benches/`: the diode bench model (`spad.spice`), one ngspice deck per row and its post script.
- `measure/`: the Python that reads the waveforms (crossings, onset-to-quench, hold-off, edge
  counts, overlaps, averages, the stress bench's netlist walk); `tests/` tests it on waveforms
  built with known answers, and holds the planted faults (`tests/faults/`).
- `signoff/`: the configuration, the locked limits' copy and the pending list.
- `docs/`: `review.md` (each design-review finding and the row that shows it fixed),
  `failures.md` (each design failure met, its cause and fix).
