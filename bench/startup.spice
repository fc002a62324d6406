* startup: followers at a quarter and three quarters of the supply through supply events
.include netlist/allrail.spice
.param fast=1 cm_position=0.5

* trtol=1 makes the truncation-error control shorten the step ahead of the bias's start-up jump on
* slow ramps. A step across the jump leaves Newton unconverged, and ngspice retries from the failed
* iterate, so the run stops.
.option trtol=1

* 10 Gohm from each pair-gate line to ground. While the supply is below threshold the chopper's
* gates are off and the pairs' gates float on junction leakage alone, and the 3 ms ramp then stopped
* at 0.44 ms at ff_cold and the 100 us ramp at 20 us at sf, -40 C and 3.0 V ('timestep too small').
* A shunt on every node instead (rshunt) started the bias without its start-up circuit, which
* this bench is there to show, so only these lines of the two followers are shunted.
rgate_p_low xlow.gate_p 0 10g
rgate_n_low xlow.gate_n 0 10g
rgate_p_high xhigh.gate_p 0 10g
rgate_n_high xhigh.gate_n 0 10g

* supply, and the mode pin at the logic's levels through 1 kohm
* the flat corners 0.2 us before the dip's edges make the simulator enter each edge with a step of
* a few ns, because the first step after a corner is a tenth of the step before it
vsup vdd 0 pwl(0 0 1u {vdd} 49.8u {vdd} 50u {vdd} 51u 1.0 70.8u 1.0 71u 1.0 72u {vdd})
vfast fastsrc2 0 {vdd_logic*fast}
rfast fastsrc2 fast 1k

* logic supply, chopper held straight
vlogic vdd_logic 0 {vdd_logic}
rchop chop 0 1k
rphase phase 0 1k

* inputs from dividers on the supply, 1 kohm source resistance each
* 50 mV on the low follower's input at 140 us for the slope check after the dip
rlow_top vdd low 4k
rlow_bottom low 0 1.3333k
rhigh_top vdd high 1.3333k
rhigh_bottom high 0 4k
vstep low lowin pwl(0 0 140u 0 141u 0.05)

* two followers with their loads
xlow vdd 0 vdd_logic lowin outlow outlow_fb fast chop phase allrail
rlow_fb outlow outlow_fb 1k
cload_low outlow 0 10p
rload_low outlow mid 20k
xhigh vdd 0 vdd_logic high outhigh outhigh_fb fast chop phase allrail
rhigh_fb outhigh outhigh_fb 1k
cload_high outhigh 0 10p
rload_high outhigh mid 20k
emid mid 0 vdd 0 0.5
vtop top 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
op
set op_plot = $curplot
setplot const
let top = {$op_plot}.v(top)
destroy $op_plot
save v(vdd) v(lowin) v(outlow) v(high) v(outhigh)

* ramp of 1 us, settled at 40 us, then the dip to 1.0 V from that powered state
* the dip shares the run because an operating point at full supply fails its gmin and source
* stepping, and the transient operating point after them took 4 to 6 s of cpu
tran 10n 160u 0 1u
rusage tranpoints
rusage time
wrdata startup_1.txt v(vdd) v(lowin) v(outlow) v(high) v(outhigh)
destroy all
alter @vstep[pwl] = [ 0 0 1 0 ]

* ramp of 100 us
alter @vsup[pwl] = [ 0 0 100e-6 $&top ]
tran 50n 150u 0 1u
rusage tranpoints
rusage time
wrdata startup_2.txt v(vdd) v(lowin) v(outlow) v(high) v(outhigh)
destroy all

* ramp of 3 ms, tmax 2 us because 5 us stopped at 0.44 ms in low-power mode at ff_cold with the
* level shifters and the choppers in the amplifier
alter @vsup[pwl] = [ 0 0 3e-3 $&top ]
tran 0.25u 3.05m 0 2u
rusage tranpoints
rusage time
wrdata startup_3.txt v(vdd) v(lowin) v(outlow) v(high) v(outhigh)
destroy all

* ramp that stalls at 1.4 V for 200 us
* tmax 0.1 us because the jump can fall inside the 10 us ramp, where it comes too fast for the
* truncation-error control; 0.5 us stopped there at ff_cold and 0.25 us at fs and -40 C, both in
* fast mode
alter @vsup[pwl] = [ 0 0 10e-6 1.4 210e-6 1.4 220e-6 $&top ]
tran 100n 260u 0 0.1u
rusage tranpoints
rusage time
wrdata startup_4.txt v(vdd) v(lowin) v(outlow) v(high) v(outhigh)
.endc
.end
