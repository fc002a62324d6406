* psrr: supply and ground rejection of the follower
.include netlist/allrail.spice
.param fast=1 cm_position=0.5

* supply, ground and mode pin, driven at the logic's levels
vsup vdd 0 dc {vdd} ac 0
vgnd vss 0 dc 0 ac 0
vfast fastsrc 0 {vdd_logic*fast}
rfast fastsrc fast 1k

* logic supply, chopper held straight
vlogic vdd_logic 0 {vdd_logic}
rchop chop 0 1k
rphase phase 0 1k

* amplifier and load
xdut vdd vss vdd_logic inp inn out fast chop phase allrail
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
set wr_singlescale
set wr_vecnames
* no direct iteration from zero, where it never converges; gmin stepping from the .nodeset
optran 0 1 1 5n 20u 0
op
set op_plot = $curplot
setplot const
let vdd_value = {$op_plot}.v(vdd)
destroy $op_plot

* followers at 0.3 V, mid-supply and vdd - 0.3 V
let levels = vector(3)
let levels[0] = 0.3
let levels[1] = vdd_value/2
let levels[2] = vdd_value - 0.3
let count = 0
while count < 3
  let level = levels[count]
  alter vcm dc = level
  alter vsup acmag = 1
  alter vgnd acmag = 0
  ac dec 10 10k 10meg
  set supply_run = $curplot
  alter vsup acmag = 0
  alter vgnd acmag = 1
  ac dec 10 10k 10meg
  set ground_run = $curplot
  let supply_out = {$supply_run}.v(out)
  let ground_out = v(out)
  let follower_level = 0*ground_out + level
  setplot const
  let count = count + 1
  setplot $ground_run
  wrdata psrr_{$&count}.txt supply_out ground_out follower_level
  setplot const
  destroy $supply_run
  destroy $ground_run
end
.endc
.end
