* chopoffset: static residual offset of the chopped follower, one mismatch sample a run
.include netlist/allrail.spice
.param fast=1 cm_position=0.5

* supply and logic pins at the logic's levels, chopping enabled
vsup vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vfast fastsrc 0 {vdd_logic*fast}
rfast fastsrc fast 1k
vchop chopsrc 0 {vdd_logic}
rchop chopsrc chop 1k
* the phase is low for the operating points and steps high for the transient that finds the
* crossed phase
vphase phasesrc 0 dc 0 pwl(0 0 20n 0 20.5n {vdd_logic})
rphase phasesrc phase 1k

* amplifier and load
xdut vdd 0 vdd_logic inp inn out fast chop phase allrail
cload out 0 10p
rload out mid 20k
vmid mid 0 {vdd/2}

* follower through 1 kohm
vcm src 0 {0.1 + cm_position*(vdd - 0.2)}
rinp src inp 1k
rinn out inn 1k

.control
* each phase is solved at the configuration's tolerance and then again, from a .nodeset of that
* solution, at one tight enough for a microvolt: from zero the tight solution fails every
* stepping method and falls back to the transient operating point, many times slower. The crossed
* phase fails the stepping at any tolerance, because the level shifters resolve straight first, so
* its first solution is the end of a short transient from the straight one.
shell sed -n "/^\.control/,/^\.endc/!w chop_circuit.spice" "$inputdir"/*.sp
echo "* chopoffset phase" > chop_phase.spice
echo ".include chop_circuit.spice" >> chop_phase.spice
echo ".include chop_nodeset.spice" >> chop_phase.spice
echo ".end" >> chop_phase.spice

* straight, then the slope over 50 mV at a quarter of the supply
op
set op_plot = $curplot
setplot const
let vdd_value = {$op_plot}.v(vdd)
let logic_high = {$op_plot}.v(vdd_logic)
setplot $op_plot
wrnodev chop_straight.txt
destroy $op_plot
setplot const
let slope_a = vdd_value/4
let slope_b = slope_a + 0.05
let level = 0
alter vcm dc = slope_a
op
set op_plot = $curplot
setplot const
let out_a = {$op_plot}.v(out)
destroy $op_plot
alter vcm dc = slope_b
op
set op_plot = $curplot
setplot const
let out_b = {$op_plot}.v(out)
destroy $op_plot

* crossed, 3 us after the phase steps
shell sed -n "s/^\.ic /.nodeset /w chop_nodeset.spice" chop_straight.txt
remcirc
source chop_phase.spice
tran 2n 3u 0 20n
rusage tranpoints
wrnodev chop_crossed.txt
destroy $curplot

* both phases again, each first at the configuration's tolerance from its .nodeset and then at
* the tight one from the refined solution: at ss_cold the tight solution failed now and then
* straight from a transient operating point's .nodeset
remcirc
source chop_phase.spice
op
wrnodev chop_straight.txt
destroy $curplot
shell sed -n "s/^\.ic /.nodeset /w chop_nodeset.spice" chop_straight.txt
remcirc
source chop_phase.spice
option reltol=1e-6 vntol=1e-9
op
set op_plot = $curplot
setplot const
let straight_error = {$op_plot}.v(out) - {$op_plot}.v(src)
let straight_gate = {$op_plot}.v(xdut.straight)
destroy $op_plot
option reltol=1e-4 vntol=1e-6
shell sed -n "s/^\.ic /.nodeset /w chop_nodeset.spice" chop_crossed.txt
remcirc
source chop_phase.spice
alter vphase dc = logic_high
op
wrnodev chop_crossed.txt
destroy $curplot
shell sed -n "s/^\.ic /.nodeset /w chop_nodeset.spice" chop_crossed.txt
remcirc
source chop_phase.spice
alter vphase dc = logic_high
option reltol=1e-6 vntol=1e-9
op
set op_plot = $curplot
setplot const
let crossed_error = {$op_plot}.v(out) - {$op_plot}.v(src)
let crossed_gate = {$op_plot}.v(xdut.crossed)
destroy $op_plot
echo "$&slope_a $&out_a $&slope_b $&out_b $&straight_error $&crossed_error $&straight_gate $&crossed_gate $&vdd_value" > chopoffset_points.txt
.endc
.end
