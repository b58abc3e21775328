* Lecquen noise bench: .noise at the comparator, armed anode and trip point; the false-trigger rate is an estimate
* Rows: false_trigger_rate (noise.false_trigger_hz, stretch, no limit), a Rice crossing-rate estimate
* from .noise, not a count (ngspice devices are silent in transient), and trip_margin_sigma
* (noise.trip_margin_sigma: trip+ less the armed rest level, in sigmas of the input-referred noise).
* benches/noise_post.py integrates the spectra this deck writes and prints the figures. Models,
* .temp, seed, vdd, vddh and the cells come from signoff.
*
* The input-referred noise is the sum of two parts, each from its own .noise pass:
* 1. Armed point (anode at 0 V): the noise of v(xc.inp) - v(vref), the two voltages the comparator
*    compares, from the armed anode of the diode bench model (2 pF, 100 kohm passive path to VSS,
*    written below), from lq_bias (VREF) and from the sense clamp XC.XCL. The clamp (the only
*    nfet_g5v0d10v5 here, fully on) is replaced in the sum by a resistor of its on-resistance: the
*    kit gives such a device a thermal noise below 4kT/Ron (the known trap), so the post script
*    subtracts the clamp's own contribution and adds 4kT*gds*|H|^2, with gds and the transfer |H| from
*    an AC current injected across the clamp (IINJ, anode to the comparator input; 0 A at DC). The
*    comparator's other devices are subtracted from this pass too: part 2 holds them.
* 2. Trip point: the comparator's own devices (every device of XC but the clamp), referred to the
*    anode by the first stage's small-signal gain near trip+. A DC sweep of the anode up from 0 V
*    follows the armed branch to the fold, where Q rises (trip+ at DC); the anode is then set
*    TRIPDELTA below that trip+, still on the armed branch (a .nodeset of B at 0 V steers the
*    operating point there; the post script checks Q low and B below A). .noise takes the first
*    stage's differential output v(xc.b) - v(xc.a); an AC pass at the same point gives the gain G
*    from the anode to that output, and each device's output noise divided by |G|^2 is its
*    input-referred noise at the anode. Near the fold the gain is large (about 29 at 3 mV below
*    trip+ at tt) and the input-referred noise hardly depends on the distance (225, 224, 221 and
*    217 uV rms at 1, 3, 10 and 30 mV below trip+, scratch decks of this bench at tt), since each
*    device's noise current enters the same nodes as the input pair's signal current. The second
*    stage and the output inverter sit behind that gain and add next to nothing; they are in the
*    sum all the same.
* Both parts are weighted by the same comparator bandwidth (a second-order roll-off at
* 1 / (2 pi 0.65 ns), the post script's FC) and integrated from 1 Hz to 100 GHz.
*
* The rest level is the anode settled after a hold-off ({vddh}, discharged by the 100 kohm path);
* trip+ for the margin is read on a slow rising ramp after it, from the written waveforms.

VDD vdd 0 {vdd}
* bench bias current, pushed into IBIAS from the bench's own source
IB 0 ibias 10u
VPD pd 0 0
XB ibias pd vbn vref vdd 0 lq_bias
XC anode vref vbn pd 0 q vdd 0 lq_comparator
CQ q 0 30f

* armed anode: 2 pF diode and the 100 kohm passive path to VSS through VN. VN's dc value sets the
* operating point of .noise, .ac and .dc (0 V in pass 1, trip+ less TRIPDELTA in pass 2), and VN is
* the noise input source; the anode takes VN's dc value, as no DC current flows into the clamp. In
* the transient VN holds the anode at {vddh} for 100 ns, as after a hold-off, releases it to 0 V
* (the anode then settles through the 100 kohm path, 200 ns time constant), and ramps it up at
* about 0.29 V/us. The anode lags VN by about 60 mV on the ramp; trip+ is read from v(anode)
* itself, so the lag does not enter.
CAN anode 0 2p
RPASS anode np 100k
VN np 0 dc 0 ac 1 PWL(0 {vddh} 100n {vddh} 101n 0 2.5u 0 6u 1.0)
* AC probe across the sense clamp (anode to the comparator input): 0 A at DC and in .noise
IINJ anode xc.inp dc 0 ac 1
* steers the trip-point operating point to the armed branch (B low); the other operating points
* (anode at 0 V and at {vddh}) have one solution each
.nodeset v(xc.b)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=binary
* pass 1, armed point: output v(xc.inp) - v(vref), 20 points a decade from 1 Hz to 100 GHz; one
* summary point so that each device's contribution is kept (all written, binary). KLU is not used
* (it breaks .noise).
noise v(xc.inp,vref) VN dec 20 1 100G 1
setplot noise1
write noise_armed.raw
* transfer from a unit current across the clamp to the compared voltage, and the clamp's impedance
alter VN acmag=0
ac dec 20 1 100G
let hcl = mag(v(xc.inp)-v(vref))
let zcl = mag(v(anode)-v(xc.inp))
wrdata clamp_ac.txt hcl zcl
* trip+ and the rest level, from the transient
tran 5n 6u 0 5n
wrdata trip_tran.txt v(anode) v(q) v(vdd)
* pass 2, trip point: DC trip+ on the armed branch, then the anode TRIPDELTA (3 mV) below it
dc VN 0 0.6 0.25m
let tripdelta = 0.003
let vhalf = v(vdd)[0]/2
let vtrip_dc = -1
meas dc vtrip_dc find v(anode) when v(q)=vhalf rise=1
if vtrip_dc < 0
  echo "Error: the DC sweep of the anode found no trip+ (Q never rose through vdd/2 below 0.6 V)"
  quit 1
end
let vset = vtrip_dc - tripdelta
alter VN dc = vset
op
wrdata trip_op.txt v(anode) v(xc.a) v(xc.b) v(q) v(vdd)
noise v(xc.b,xc.a) VN dec 20 1 100G 1
setplot noise3
write noise_trip.raw
* gain from the anode to the first stage's output at the same point (VN drives, IINJ silent)
alter VN acmag=1
alter IINJ acmag=0
ac dec 20 1 100G
let gan = mag(v(anode))
let gba = mag(v(xc.b)-v(xc.a))
wrdata trip_ac.txt gan gba
.endc
.end
