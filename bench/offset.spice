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

.control
* The first operating point starts from zero. Where every stepping method fails (ss_cold), the
* transient fallback over 5 us lands within 8 uV of the configuration's 20 us, which is inside the
* operating point's tolerance at 0.1 V, in a third of the time.
optran 1 1 1 5n 5u 0
op
set op_plot = $curplot
setplot const
let vdd_value = {$op_plot}.v(vdd)
let level = {$op_plot}.v(src)
let vos_input = {$op_plot}.v(src)
let vos_output = {$op_plot}.v(out)
setplot $op_plot
print all > offset_level.txt
destroy $op_plot

* slope over 50 mV at a quarter of the supply, away from the load's return. These start from a
* .nodeset of the first solution, written with full precision by print all: from zero the first of
* them failed every stepping method at ss_cold and took the transient operating point, four times
* slower. ngspice's shell drops the spaces in quoted patterns, so the commands use none.
shell sed -n "/^\.control/,/^\.endc/!w offset_circuit.spice" "$inputdir"/*.sp
echo "* offset slope" > offset_slope.spice
echo ".include offset_circuit.spice" >> offset_slope.spice
echo ".include offset_nodeset.spice" >> offset_slope.spice
echo ".end" >> offset_slope.spice
shell grep -v -e branch -e "^n[.]" offset_level.txt | tr -d "[:blank:]" | sed -n -e "s/=/)=/" -e "s/^/.nodeset v(/w offset_nodeset.spice"
remcirc
source offset_slope.spice
setplot const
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
echo "$&slope_a $&out_a $&slope_b $&out_b $&vos_input $&vos_output" > offset_points.txt
.endc
.end
