* current: supply current at three input levels, output held at mid-supply
.include netlist/allrail.spice
.param fast=1 cm_position=0.5
.param low=0.1 high={vdd - 0.1} quarter={vdd/4}

* supply ramps in 10 us under the logic supply, and the logic sets the mode 2 us after the ramp.
* A mode pin high through the ramp, or ramped with the supply, stopped the transient ('timestep too
* small' at the shifter's latch) at tt in fast mode.
vsup vdd 0 pwl(0 0 10u {vdd})
vfast fastsrc 0 pwl(0 0 12u 0 12.001u {vdd_logic*fast})
rfast fastsrc fast 1k

* logic supply, chopper held straight
vlogic vdd_logic 0 {vdd_logic}
rchop chop 0 1k
rphase phase 0 1k

* amplifier and load
xdut vdd 0 vdd_logic inp inn out fast chop phase allrail
cload out 0 10p
rload out mid 20k
vmid mid 0 {vdd/2}

* input at 0.1 V, mid-supply and vdd - 0.1 V with the output held at mid-supply, then a
* follower at a quarter of the supply and 50 mV above for the slope check
vcm src 0 pwl(0 {low} 40u {low} 40.1u {vdd/2} 70u {vdd/2} 70.1u {high} 100u {high}
+ 100.1u {quarter} 115u {quarter} 115.1u {quarter + 0.05})
rinp src inp 1k
vshift sh out pwl(0 {low - vdd/2} 40u {low - vdd/2} 40.1u 0 70u 0 70.1u {high - vdd/2} 100u {high - vdd/2}
+ 100.1u 0)
rinn sh inn 1k

.control
set wr_singlescale
set wr_vecnames
save vsup#branch v(src) v(out)
tran 20n 130u 0 100n
rusage tranpoints
let supply_current = -vsup#branch
let input = v(src)
let output = v(out)
wrdata current_wave.txt supply_current input output
.endc
.end
