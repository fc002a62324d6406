* noise: input-referred noise of the follower from .noise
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

* follower through 1 kohm, both resistors count
vcm src 0 dc {0.1 + cm_position*(vdd - 0.2)} ac 1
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
set wr_singlescale
set wr_vecnames
* no direct iteration from zero, where it never converges; gmin stepping from the .nodeset
optran 0 1 1 5n 20u 0
noise v(out) vcm dec 10 1k 10meg
setplot noise1
let input_noise = inoise_spectrum
wrdata noise_spectrum.txt input_noise
.endc
.end
