* Lecquen noise bench: .noise at the comparator input, armed anode; the false-trigger rate is an estimate
* Row false_trigger_rate (noise.false_trigger_hz, stretch, no limit): a Rice crossing-rate estimate
* from .noise, not a count (ngspice devices are silent in transient). benches/noise_post.py
* integrates the spectra this deck writes and prints the figure. Models, .temp, seed, vdd, vddh and
* the cells come from signoff.
*
* What is integrated: the noise of v(xc.inp) - v(vref), the two voltages the comparator compares,
* with lq_bias and lq_comparator at the armed operating point and the armed anode of the diode
* bench model (2 pF, 100 kohm passive path to VSS) written below. The sense clamp XC.XCL (the only
* nfet_g5v0d10v5 here, fully on) is taken out of the noise sum and replaced by a resistor of its
* on-resistance: the kit gives such a device a thermal noise below 4kT/Ron (the known trap), so the
* post script subtracts the clamp's own contribution and adds 4kT*gds*|H|^2, with gds and the transfer
* |H| from an AC current injected across the clamp (IINJ, anode to the comparator input; 0 A at DC).
* The comparator's own input-referred noise (pair and loads) is not in the sum: at the armed point
* the first stage is latched (all tail current in XM1), so it has no small-signal gain to refer it by.
*
* The rest level is the anode settled after a hold-off ({vddh}, discharged by the 100 kohm path);
* trip+ is read on a slow rising ramp after it, from the written waveforms.

VDD vdd 0 {vdd}
* bench bias current, pushed into IBIAS from the bench's own source
IB 0 ibias 10u
VPD pd 0 0
XB ibias pd vbn vref vdd 0 lq_bias
XC anode vref vbn pd 0 q vdd 0 lq_comparator
CQ q 0 30f

* armed anode: 2 pF diode and the 100 kohm passive path to VSS through VN. VN is 0 V at the
* operating point of .noise and .ac (its dc value), and the noise input source; in the transient it
* holds the anode at {vddh} for 100 ns, as after a hold-off, releases it to 0 V (the anode then
* settles through the 100 kohm path, 200 ns time constant), and ramps it up at about 0.29 V/us.
* The anode lags VN by about 60 mV on the ramp; trip+ is read from v(anode) itself, so the lag does
* not enter.
CAN anode 0 2p
RPASS anode np 100k
VN np 0 dc 0 ac 1 PWL(0 {vddh} 100n {vddh} 101n 0 2.5u 0 6u 1.0)
* AC probe across the sense clamp (anode to the comparator input): 0 A at DC and in .noise
IINJ anode xc.inp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* .noise: output v(xc.inp) - v(vref), 20 points a decade from 1 Hz to 100 GHz; one summary point
* so that each device's contribution is kept. KLU is not used (it breaks .noise).
noise v(xc.inp,vref) VN dec 20 1 100G 1
setplot noise1
wrdata noise_spec.txt onoise_spectrum onoise.m.xc.xcl.msky130_fd_pr__nfet_g5v0d10v5 onoise_rpass onoise_r.xb.xr.rbody
* transfer from a unit current across the clamp to the compared voltage, and the clamp's impedance
alter VN acmag=0
ac dec 20 1 100G
let hcl = mag(v(xc.inp)-v(vref))
let zcl = mag(v(anode)-v(xc.inp))
wrdata clamp_ac.txt hcl zcl
* trip+ and the rest level, from the transient
tran 5n 6u 0 5n
wrdata trip_tran.txt v(anode) v(q) v(vdd)
.endc
.end
