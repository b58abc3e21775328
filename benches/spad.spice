* Lecquen: the diode bench model (a SPAD as the benches see it; not a product cell).
*
* As the specification and architecture.md ("The diode bench model") give it:
* - 2 pF from ANODE to VSS (the diode's junction at the anode);
* - 0.2 pF from ANODE to VSS for what lies between the diode and the drawn channel's ANODE pin (the
*   pad and the route to the diode; architecture.md budgets the anode at 2.2 pF); the channel's own
*   anode wiring is in its extraction;
* - a passive path of 100 kohm from ANODE to the pin PASSIVE, which the deck ties to VSS through a
*   0 V source: that source's current is the passive path's, subtracted from power-down current;
* - an avalanche current (V_EX - V_ANODE) / 1 kohm into ANODE while a latch is set, with
*   V_EX = VDDH - 50 mV (DR1: at V_EX equal to the rail the pull-up's drop would keep the excess a
*   few mV above zero for ever and the avalanche would never stop);
* - a photon (PHOTON above 0.5 V) sets the latch only while the excess bias V_EX - V_ANODE is above
*   zero; the latch clears once the excess bias falls below zero. The latch has positive feedback,
*   so that it always settles at 0 or 1: a photon that meets an excess bias of almost zero leaves
*   it fully set or fully clear, never part-way (a part-set latch would pass part of the current).
* The latch is its own node LAT (0 clear, 1 set), probed as v(x<instance>.lat); the avalanche
* current is the node IAV in mA (1 V = 1 mA), probed as v(x<instance>.iav): the benches find and
* count avalanches by this current, not by the latch. STUCK = 1 keeps the latch set once fired (an
* avalanche held on, for the bench of DR3); it is a switch of the bench's diode, never of the
* product.
*
* Ports: ANODE PHOTON PASSIVE VSS; parameters: vex (V_EX, volts), stuck (0 or 1).
.subckt lq_spad ANODE PHOTON PASSIVE VSS vex=3.25 stuck=0
CJ ANODE VSS 2p
CPAD ANODE VSS 0.2p
RPASS ANODE PASSIVE 100k
* Excess bias, as a node so the benches can save it.
BEX EX VSS V = {vex} - v(ANODE, VSS)
* Latch, with a 0.1 ns time constant (1e-2 A into 1 pF). Smooth steps (50 mV wide on the photon,
* 5 mV on the excess bias) keep the timestep control calm at its edges.
* set:   photon present and excess bias above zero, drives LAT towards 1
* clear: excess bias below zero, drives LAT towards 0 (not when stuck)
* feedback: 3 LAT (1 - LAT) (2 LAT - 1) pushes LAT away from 1/2 towards 0 or 1; at a gain of 3
*   a full set (or clear) still wins from any LAT, as 1 - 3x + 6x^2 and 6x^2 - 9x + 4 have no real
*   root, and with neither present LAT settles at the nearer of 0 and 1.
BLAT VSS LAT I = 1e-2 * ( 0.5*(1+tanh((v(PHOTON,VSS)-0.5)/0.05)) * 0.5*(1+tanh(v(EX,VSS)/0.005)) * (1 - v(LAT,VSS))
+                 - (1-{stuck}) * 0.5*(1+tanh(-v(EX,VSS)/0.005)) * v(LAT,VSS)
+                 + 3 * v(LAT,VSS) * (1 - v(LAT,VSS)) * (2*v(LAT,VSS) - 1) )
CLAT LAT VSS 1p
* A DC path for the latch node only (time constant 1 s, far longer than any bench).
RLAT LAT VSS 1e12
* Avalanche current, in mA on the node IAV: (V_EX - V_ANODE) / 1 kohm while the latch is set; never
* reversed. BAV drives it into ANODE.
BIAV IAV VSS V = v(LAT,VSS) * max(v(EX,VSS), 0)
BAV VSS ANODE I = v(IAV,VSS) * 1e-3
.ends lq_spad
