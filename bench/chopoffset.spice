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
vphase phasesrc 0 0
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
* a microvolt at a 3.5 V output needs a relative tolerance well under 3e-7
option reltol=1e-8 vntol=1e-10 abstol=1e-15

* phase straight, then crossed
op
set op_plot = $curplot
setplot const
let vdd_value = {$op_plot}.v(vdd)
let logic_high = {$op_plot}.v(vdd_logic)
let level = {$op_plot}.v(src)
let straight_out = {$op_plot}.v(out)
let straight_gate = {$op_plot}.v(xdut.straight)
destroy $op_plot
alter vphase dc = logic_high
op
set op_plot = $curplot
setplot const
let crossed_out = {$op_plot}.v(out)
let crossed_gate = {$op_plot}.v(xdut.crossed)
destroy $op_plot

* slope over 50 mV at a quarter of the supply, phase crossed
let slope_a = vdd_value/4
alter vcm dc = slope_a
op
set op_plot = $curplot
setplot const
let out_a = {$op_plot}.v(out)
destroy $op_plot
alter vcm dc = slope_a + 0.05
op
set op_plot = $curplot
setplot const
let out_b = {$op_plot}.v(out)
destroy $op_plot
let slope_b = slope_a + 0.05
echo "$&slope_a $&out_a $&slope_b $&out_b $&level $&straight_out $&crossed_out $&straight_gate $&crossed_gate $&vdd_value" > chopoffset_points.txt
.endc
.end
