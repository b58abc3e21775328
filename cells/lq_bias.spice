* lq_bias: Lecquen bias. The bench current IBIAS sets the gate line VBN (shared with a second
* channel later); a folded 10 uA copy through res_high_po makes VREF = 0.204 V at tt.
*
* Ports
*   IBIAS  10 uA pushed into the pin by the bench's own source (not a supply); flows into the
*          diode XMN0, also in power-down. Pin voltage about 0.97 V at tt.
*   PD     1 = all channels down: the VREF copy is cut (VREF pulled to 0 V through the resistor,
*          leakage only); VBN stays alive while IBIAS flows
*   VBN    gate line of every nfet mirror from this bias (lq_comparator's XMNB); no DC load
*   VREF   0.204 V at tt (res_high_po tracks its corner: 0.217 V at ss_cold, 0.182 V at ff_hot);
*          drives only the reference-side input gate of lq_comparator; 0.5 pF MIM on it
*   VDD VSS  1.62-1.98 V, ground
* Current from VDD while awake: 20 uA (10 uA diode leg XMP0 + 10 uA copy into the resistor).
.subckt lq_bias IBIAS PD VBN VREF VDD VSS

* PD inverter; long L keeps its ff_hot leakage small (a mode pin). The pfet is 1 um (0.42 before)
* so PDB still rises within about 3 ns into the MIM below at ss_cold: PDB's rise starts the VREF
* copy at wake. The nfet stays 0.42 um: at 1 um its gate-drain capacitance drove PDB to -0.08 V.
XPI PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
XNI PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
* 32 fF MIM (4 x 4 um) on PDB: PD's 100 ps edge, through the inverter's gate-drain capacitance,
* drove PDB 0.16 V below 0 V and 0.14 V over VDD against the two 0.5 um2 gates alone (DR14)
XCPB PDB VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Reference diode: 8 um2 and L = 4 for matching and output resistance (Vgs about 0.97 V at 10 uA,
* moderate inversion, gm/I about 6 /V: 1.2 mV of mismatch costs about 1 % of current)
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
* VBN is the diode's gate line seen through a 10 kohm poly resistor: with the mirror gates it low-passes
* the line (no DC current, so no error) and keeps channel kickback off the diode node
XRF IBIAS VBN VSS sky130_fd_pr__res_high_po w=0.35 l=10

* 10 uA copy: matched to XMN0 (separate instance, same size)
XMN1 N1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
* PD switch in series with the copy: opens in power-down so the folded leg draws leakage only
XMN2 PBIAS PDB N1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
* pfet mirror 1:1, W/L = 8 (Vsg about 1.3 V at tt, leaving XMN1 in saturation at 1.62 V),
* 32 um2 a device for matching (5.9 mV.um -> 1.0 mV each); kept no larger so PBIAS slews from VDD
* to its level within the wake budget (VREF within 1 mV in under 90 ns at every corner)
XMP0 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2
XMP1 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2
* PD pull-up: PBIAS at VDD turns the mirror fully off, so VREF falls to 0 V (no floating node)
XMP2 PBIAS PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5

* VREF resistor: 20.4 kohm of res_high_po at tt, w = 1 and 62 um2 for matching (2.1 %/um -> 0.26 %);
* length set so that the resistor's corners sit evenly in VREF's 0.18-0.22 V window: 182.2 / 203.9 /
* 217.1 mV at ff_hot / tt / ss_cold drawn (61.1 um, centred on 0.200 V at tt, gave 178.8 at ff_hot)
XR VREF VSS VSS sky130_fd_pr__res_high_po w=1 l=62.3
* VREF decoupling, 0.5 pF (16 x 16 um MIM): takes the comparator's kickback (the pair's CS node jumps
* about 0.2 V each edge) with a 10 ns time constant against the 20 kohm
XC VREF VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends lq_bias
