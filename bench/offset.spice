* offset: follower input offset, one mismatch sample a run
.include netlist/allrail.spice
.param fast=1 cm_position=0.5

* supply and mode pin, driven at the logic's levels
vsup vdd 0 {vdd}
vfast fastsrc 0 {vdd_logic*fast}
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

* follower through 1 kohm
vcm src 0 {0.1 + cm_position*(vdd - 0.2)}
rinp src inp 1k
rinn out inn 1k

* With any .nodeset in the circuit, ngspice iterates once more before it accepts each step of gmin
* stepping, and gmin stepping then converged at ss_cold where it had failed and the transient
* fallback took over. The lines set the phase generator's straight state, which the logic inputs
* fix; these names follow allrail_phasegen.
.nodeset v(xdut.xphase.pn)={vdd} v(xdut.xphase.request)=0 v(xdut.xphase.delay_b)={vdd} v(xdut.xphase.delayed)=0
.nodeset v(xdut.xphase.straight_n)={vdd} v(xdut.xphase.straight_x)={vdd} v(xdut.xphase.crossed_n)={vdd}
.nodeset v(xdut.xphase.st1)=0 v(xdut.straight)={vdd} v(xdut.xphase.sb1)=0 v(xdut.xphase.sb2)={vdd} v(xdut.straight_b)=0
.nodeset v(xdut.xphase.cx1)=0 v(xdut.xphase.cx2)={vdd} v(xdut.crossed)=0 v(xdut.xphase.cy1)=0 v(xdut.crossed_b)={vdd}

.control
* The first operating point starts from zero, where the direct iteration never converged and only
* delayed gmin stepping by about a second, so it is skipped. Where every stepping method fails
* (ss_cold), the transient fallback over 5 us lands within 8 uV of the configuration's 20 us, which
* is inside the operating point's tolerance at 0.1 V, in a third of the time.
optran 0 1 1 5n 5u 0

* the input level, then on to a quarter of the supply in steps of at most 50 mV, whose last gives
* the follower's slope away from the load's return; each point starts from the one before, so only
* the first needs stepping
let level = @vcm[dc]
let target = @vsup[dc]/4
let points = ceil(abs(target - level)/0.05)
let step = (target - level)/points
let stop = target + step/2
dc vcm $&level $&stop $&step
let last = length(v(out)) - 1
let slope_in_a = v(src)[last - 1]
let slope_out_a = v(out)[last - 1]
let slope_in_b = v(src)[last]
let slope_out_b = v(out)[last]
let vos_input = v(src)[0]
let vos_output = v(out)[0]
echo "$&slope_in_a $&slope_out_a $&slope_in_b $&slope_out_b $&vos_input $&vos_output" > offset_points.txt
.endc
.end
