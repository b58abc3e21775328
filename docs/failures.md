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
