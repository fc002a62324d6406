* buffer: follower on a rail-to-rail staircase with a mode change, then a full-swing step
.include netlist/allrail.spice
.param fast=1 cm_position=0.5
.param low=0.1 stair={(vdd - 0.2)/7}
.param mode_up={vdd_logic*fast} mode_down={vdd_logic*(1 - fast)}

* supply and mode pin: up the staircase in one mode, down in the other, the step in the first. The
* mode pin has 1 ns logic edges: a 20 ns edge held the level shifter near its trip point and stopped
* the transient at sf, -40 C and 3.6 V.
vsup vdd 0 {vdd}
vfast fastsrc 0 pwl(0 {mode_up} 12u {mode_up} 12.001u {mode_down} 44u {mode_down} 44.001u {mode_up})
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

* eight levels from 0.1 V to vdd - 0.1 V with 20 ns edges, through 1 kohm
vin src 0 pwl(0 {low} 1.5u {low} 1.52u {low + 1*stair} 3u {low + 1*stair} 3.02u {low + 2*stair} 4.5u {low + 2*stair}
+ 4.52u {low + 3*stair} 6u {low + 3*stair} 6.02u {low + 4*stair} 7.5u {low + 4*stair} 7.52u {low + 5*stair} 9u {low + 5*stair}
+ 9.02u {low + 6*stair} 10.5u {low + 6*stair} 10.52u {low + 7*stair} 16u {low + 7*stair} 16.02u {low + 6*stair} 20u {low + 6*stair}
+ 20.02u {low + 5*stair} 24u {low + 5*stair} 24.02u {low + 4*stair} 28u {low + 4*stair} 28.02u {low + 3*stair} 32u {low + 3*stair}
+ 32.02u {low + 2*stair} 36u {low + 2*stair} 36.02u {low + 1*stair} 40u {low + 1*stair} 40.02u {low} 48u {low}
+ 48.02u {low + 7*stair} 51u {low + 7*stair} 51.02u {low})
rinp src inp 1k
rinn out inn 1k

* settled windows at the end of each level, 1 inside
vwindow window 0 pwl(0 0 1.2u 0 1.201u 1 1.499u 1 1.5u 0 2.7u 0 2.701u 1 2.999u 1
+ 3u 0 4.2u 0 4.201u 1 4.499u 1 4.5u 0 5.7u 0 5.701u 1 5.999u 1
+ 6u 0 7.2u 0 7.201u 1 7.499u 1 7.5u 0 8.7u 0 8.701u 1 8.999u 1
+ 9u 0 10.2u 0 10.201u 1 10.499u 1 10.5u 0 11.7u 0 11.701u 1 11.999u 1
+ 12u 0 15.5u 0 15.501u 1 15.999u 1 16u 0 19.5u 0 19.501u 1 19.999u 1
+ 20u 0 23.5u 0 23.501u 1 23.999u 1 24u 0 27.5u 0 27.501u 1 27.999u 1
+ 28u 0 31.5u 0 31.501u 1 31.999u 1 32u 0 35.5u 0 35.501u 1 35.999u 1
+ 36u 0 39.5u 0 39.501u 1 39.999u 1 40u 0 43.5u 0 43.501u 1 43.999u 1
+ 44u 0 47.5u 0 47.501u 1 47.999u 1 48u 0 50.5u 0 50.501u 1 50.999u 1
+ 51u 0 53.5u 0 53.501u 1 53.999u 1 54u 0)
rwindow window 0 1meg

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
save v(src) v(out) v(window)
tran 5n 54u 0 20n
rusage tranpoints
let input = v(src)
let output = v(out)
let settled = v(window)
wrdata buffer_wave.txt input output settled
.endc
.end
