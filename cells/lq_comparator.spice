* lq_comparator: Lecquen anode comparator with hysteresis: sense clamp, pfet input pair with
* nfet diode and cross-coupled loads, a second stage to single end, an output inverter.
*
* Ports
*   ANODE  SPAD anode, 0 .. VDDH (3.0-3.6 V); reaches the 1.8 V devices only through the clamp XCL
*   VREF   reference from lq_bias (0.20 V at tt); gate of the reference-side input device only
*   VBN    bias gate line from lq_bias (10 uA reference diode); gate of XMNB only
*   PD     1 = power-down: own tail mirror cut, Q forced 0 (VBN untouched)
*   PRE    1 = preset (lq_control, R9): the first stage held in its anode-low state, Q = 0
*   Q      1 once ANODE rises past trip+, 0 once it falls below trip-; full-swing 1.8 V CMOS,
*          drives about 50 fF of gates and wire
*   VDD VSS  1.62-1.98 V, ground
*
* Operation. The clamp passes the anode's low range to INP. The pair XM1/XM2 steers its tail
* between A and B; each side is loaded by a diode (XM3, XM4) and by a device cross-coupled from
* the other side (XM5, XM6), whose width ratio to the diode sets the hysteresis (the technique
* of "An eight-channel APD quenching circuit ASIC", section "Integrated version"): trip+ = VREF
* + about 15 mV, trip- = VREF - about 15 mV. B rises when the anode passes trip+; the skewed
* inverter XM8/XM10 turns B into OUT1 and XMQP/XMQN into Q. While the anode is held at VDDH
* (INP near VDD - Vth) XM11 throttles the second stage's pull-up, so the tripped state draws
* at most about 14 uA more than the armed one. Inner nodes: PDB, CLG (PD inverted), NB/PB (own
* bias leg), CS (pair common source and n-well), INP, A/B (B high = tripped), P10, OUT1.
.subckt lq_comparator ANODE VREF VBN PD PRE Q VDD VSS

* PD inverter (slow edge is fine: PD is a mode pin); long L keeps its ff_hot leakage small
XPI PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XNI PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
* 32 fF MIM (4 x 4 um) on PDB: PD's 100 ps edge, through the inverter's gate-drain capacitance,
* drove PDB 0.15 V below 0 V and 0.14 V over VDD against the three small gates alone (DR14)
XCPB PDB VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Own tail mirror from VBN (DR7): 5 uA nfet copy of the 10 uA reference (half the width of lq_bias's
* L = 4 diode), folded into a pfet diode; PD opens XMNS and pulls PB to VDD, so the tail and the
* leg carry leakage only while VBN stays alive for a channel that shares it.
XMNB NB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XMNS PB PDB NB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XMPU PB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
* Tail: 27.6 x the diode, about 90 uA at tt (99 uA at ff_hot), the speed budget of the first
* stage (the channel's armed current 114 uA at tt against 150); wide for a small Vsd,sat, since CS
* sits near 1.3 V at the trip point and VDD can be 1.62 V. Four fingers.
XMPT CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=69 l=0.5 nf=4 ad=10.01 as=10.01 pd=70.16 ps=70.16

* Sense clamp, thick oxide, gate CLG (VDD while awake): passes the anode's low range (0 .. 0.7 V)
* and holds INP at or below VDD - Vth while the anode sits at VDDH (DR14). W = 10: about 380 ohm
* at tt, so its RC with the input gate stays near 30 ps.
XCL ANODE CLG INP VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* CLG: VDD while awake, 0 V in PD, so in PD the clamp is off and XMIP holds INP at 0 V. With the gate
* at VDD in PD, INP floated up to VDD - 0.2 V on the clamp's leakage from VDDH, and at wake the
* tail's rise coupled CS into INP through the pair's gate-to-well capacitance: INP reached 2.75 V
* against A = 0 at ff_hot (DR14). Awake, INP <= VDD whatever the anode does (it creeps up to about
* VDD - 0.25 V over a long hold at VDDH), and CS only jumps at wake, when INP starts from 0 V.
* 0.2 pF MIM to VDD and a 2 um pfet hold CLG against the anode's 0 -> VDDH edge through the clamp's
* gate-drain capacitance (0 -> 3.6 V in 0.5 ns at ff_hot: CLG peaks 63 mV above VDD).
XPC CLG PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18
XNC CLG PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCCL CLG VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMIP INP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
* Input pair, n-well (body) on CS (DR14: no 1.8 V device sees more than 1.98 V when INP kicks
* negative). 4 um2 a device (5.86 mV.um -> 2.9 mV each): the pair and the loads share the trip
* sigma about equally, and their capacitance on A, B and CS sets the delay. At 40 um (10 um2) the
* first stage alone took 0.6 ns at ss_cold (block deck); at 16 um the pair runs in moderate
* inversion and needs about 0.2 V of input to steer its tail fully. L = 0.25: at 0.18-0.2 the
* hysteresis spread to 16-44 mV over ss_cold and ff_hot.
XM1 A INP CS CS sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM2 B VREF CS CS sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16

* Loads. Diode pair XM3/XM4 and cross-coupled pair XM5/XM6, W ratio 1.89/1.4 = 1.35 at equal L:
* 24.9-35.2 mV of hysteresis over the five corners (trip bench). Their gate capacitance on A and
* B sets the regeneration time, so they are small (0.49 and 0.66 um2: 4.8 and 4.1 mV of
* threshold sigma); L = 0.35 and W/L = 4, since shorter or narrower loads spread the hysteresis
* over the corners (ss_cold to ff_hot at the same mean: 22-38 mV at L = 0.25, 14-45 mV at
* W/L = 2). Separate instances, never m copies.
XM3 A A VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM4 B B VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM5 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1.89 l=0.35 ad=0.548 as=0.548 pd=4.36 ps=4.36
XM6 B A VSS VSS sky130_fd_pr__nfet_01v8 w=1.89 l=0.35 ad=0.548 as=0.548 pd=4.36 ps=4.36

* Preset (R9): PRE = 1 while the reset's strong pulse takes the anode down; XMPR pulls B to 0 V
* against the whole tail current (about 90 uA into B while the anode is still high), so the first
* stage sits in its anode-low state (A high) and Q = 0, and on release decides from the anode as
* it then is, without recovering from its tripped state. 1.5 um: B held near 0.15 V, below the
* second stage's 0.5 V threshold; its gate-drain capacitance is B's only added load.
XMPR B PRE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Second stage to single end: B (0 V armed, about 1.1 V tripped) into an inverter whose threshold
* sits inside B's swing, set by the strong short nfet XM8 against XM10. XM10 is strong enough for
* the falling edge (trip- to Q at ss_cold: 1.0 ns with 1/0.35 in a block deck, 0.61 ns with
* 2.5/0.15 and XM11 on the quench bench), which leaves it on with B high at ff_hot (VDD - B =
* 0.9 V): alone it drew about 100 uA through XM8 during every hold-off. XM11, gated by INP,
* limits that to 14 uA at ff_hot (3 uA at tt): INP is 0 V armed and falls first when the anode
* does, and sits at VDD - Vth while the anode is held. XM11 sits on the VDD side so that OUT1's
* swing does not couple into INP.
XM8 OUT1 B VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM11 P10 INP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM10 OUT1 B P10 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* Half keeper XM12 (gate Q): while Q = 0 and the anode is held (the wake, INP near VDD - Vth),
* XM11 is nearly off and OUT1 floated; B's slow rise then coupled it to VDD + 91 mV at ss_rclow
* (stress bench). Weak and long, it costs about 13 ps on the rising edge and is off once Q = 1.
XM12 OUT1 Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PD: OUT1 held high so Q = 0 at once (beats XM8 while B decays after the tail is cut);
* L = 0.18 for the leakage reason given at XMQP
XMPO OUT1 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output inverter: Q drives about 50 fF (gates of lq_control, lq_holdoff and lq_oneshot, and the
* wire); pfet 3x for the rising (quench) edge; L = 0.18: a 0.15 um pfet_01v8 leaks about
* 32 nA/um at ff_hot (off, in PD)
XMQP Q OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMQN Q OUT1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends lq_comparator
