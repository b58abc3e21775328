* lq_comparator: Lecquen anode comparator with hysteresis (two stages and an output inverter).
* Technique: hysteresis set by the ratio of cross-coupled (positive-feedback) loads to
* diode-connected loads, as in "An eight-channel APD quenching circuit ASIC", section
* "Integrated version"; here mirrored for SKY130 1.8 V: pfet_01v8 input pair (works down to a 0 V
* input), nfet_01v8 loads, ratio 1.45 for about 30 mV of hysteresis.
*
* Ports
*   ANODE  SPAD anode, 0 .. VDDH (3.0-3.6 V); reaches the 1.8 V devices only through the clamp XCL
*   VREF   reference from lq_bias (0.20 V nominal); gate of the reference-side input device only
*   VBN    bias gate line from lq_bias (10 uA reference diode); gate of XMNB only
*   PD     1 = power-down: own tail mirror cut, Q forced 0 (VBN untouched)
*   Q      1 once ANODE rises past trip+ (VREF + about 15 mV), 0 once it falls below trip-
*          (hysteresis about 30 mV); full-swing 1.8 V CMOS, drives about 30 fF
*   VDD VSS  1.62-1.98 V, ground
*
* Internal nodes: PDB, CLG (PD inverted), NB/PB (own bias leg), CS (pair common source and n-well),
* INP (clamped anode), A/B (first-stage outputs; B high = tripped), OUT1 (second stage).
* Supply current from VDD, armed (ANODE low): about 84 uA at tt (tail about 79 uA + bias leg 5 uA);
* the second stage and the output inverter draw no static current in either state.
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
* Tail: 24 x the diode (about 79 uA at tt, fewer when CS rises); wide for a small Vsd,sat, since
* CS sits near 1.25 V at the trip point and VDD can be 1.62 V. Four fingers.
XMPT CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=4 ad=8.7 as=8.7 pd=61.16 ps=61.16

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
* negative). 10 um2 a device for the trip-point sigma (5.9 mV.um -> 1.9 mV each); wide and short,
* so the pair runs in weak inversion: most gm per uA and the least headroom (CS = VREF + about 1 V).
XM1 A INP CS CS sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XM2 B VREF CS CS sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16

* Loads. Diode pair XM3/XM4 and cross-coupled pair XM5/XM6, W ratio 2.9/2 = 1.45 at equal L: about
* 30 mV of hysteresis (26-35 mV over tt, ss_cold, ff_hot). Small (1.0 and 1.45 um2, below the
* 5 um2 of the plan): their gate capacitance sets the regeneration time (with 2.5 and 3.6 um2 loads
* the rising delay was 0.97 ns at tt against 0.65 ns); the pair's weak inversion keeps their share of
* the trip sigma small: 6.1 mV over 50 fixed-seed samples at tt (trip bench). Separate instances,
* never m copies.
XM3 A A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 B B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 A B VSS VSS sky130_fd_pr__nfet_01v8 w=2.9 l=0.5 ad=0.841 as=0.841 pd=6.38 ps=6.38
XM6 B A VSS VSS sky130_fd_pr__nfet_01v8 w=2.9 l=0.5 ad=0.841 as=0.841 pd=6.38 ps=6.38

* Preset (R9): PRE = 1 while the reset's strong pulse takes the anode down; XMPR pulls B to 0 V
* against the whole tail current (about 80 uA into B while the anode is still high), so the first
* stage sits in its "anode low" state (A high) and Q = 0, and on release decides from the anode as
* it then is, without recovering from its tripped state. 2 um: B held near 0.1 V.
XMPR B PRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Second stage to single end: B (0 V armed, about 0.9 V tripped) into an inverter skewed low
* (strong short nfet, weak longer pfet, threshold near 0.5 V) so OUT1 falls early in B's rise;
* no static current armed (B = 0) and only pfet subthreshold current tripped.
XM8 OUT1 B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10 OUT1 B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PD: OUT1 held high so Q = 0 at once (beats XM8 while B decays after the tail is cut);
* L = 0.18 for the leakage reason given at XMQP
XMPO OUT1 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output inverter: Q drives about 30 fF (lq_control and lq_holdoff gates); pfet 3x for the
* rising (quench) edge; L = 0.18: a 0.15 um pfet_01v8 leaks about 32 nA/um at ff_hot (off, in PD)
XMQP Q OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMQN Q OUT1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends lq_comparator
