* chopdyn: follower chopping at 500 kHz (fast) or 125 kHz (low power), against its static phases
.include netlist/allrail.spice
.param fast=1 cm_position=0.5
.param half_period={1u + 3u*(1 - fast)}

* supply and logic pins at the logic's levels; the phase toggles from the first half-period on,
* with 0.5 ns edges through the 1 kohm of a logic output
vsup vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vfast fastsrc 0 {vdd_logic*fast}
rfast fastsrc fast 1k
vchop chopsrc 0 {vdd_logic}
rchop chopsrc chop 1k
vphase phasesrc 0 pulse(0 {vdd_logic} {half_period} 0.5n 0.5n {half_period - 0.5n} {2*half_period})
vhold phasein phasesrc 0
rphase phasein phase 1k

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
set wr_singlescale
set wr_vecnames

* the static phases as in the chopoffset bench: straight at the configuration's tolerance, crossed
* from a transient to just before the second edge and an operating point from its end, then
* both again from .nodesets of those solutions at a tolerance tight enough for a microvolt
shell sed -n "/^\.control/,/^\.endc/!w chop_circuit.spice" "$inputdir"/*.sp
echo "* chopdyn phase" > chop_phase.spice
echo ".include chop_circuit.spice" >> chop_phase.spice
echo ".include chop_nodeset.spice" >> chop_phase.spice
echo ".end" >> chop_phase.spice

op
set op_plot = $curplot
setplot const
let logic_high = {$op_plot}.v(vdd_logic)
let half = 1u + 3u*({$op_plot}.v(fast) lt {$op_plot}.v(vdd_logic)/2)
setplot $op_plot
wrnodev chop_straight.txt
destroy $op_plot
shell sed -n "s/^\.ic /.nodeset /w chop_nodeset.spice" chop_straight.txt
remcirc
source chop_phase.spice
setplot const
let tsettle = 2*half - 10n
tran 2n $&tsettle 0 20n
wrnodev chop_crossed.txt
destroy $curplot

shell sed -n "s/^\.ic /.nodeset /w chop_nodeset.spice" chop_crossed.txt
remcirc
source chop_phase.spice
alter vhold dc = logic_high
op
wrnodev chop_crossed.txt
destroy $curplot
shell sed -n "s/^\.ic /.nodeset /w chop_nodeset.spice" chop_crossed.txt
remcirc
source chop_phase.spice
alter vhold dc = logic_high
option reltol=1e-6 vntol=1e-9
op
set op_plot = $curplot
setplot const
let crossed_out = {$op_plot}.v(out) - {$op_plot}.v(src)
destroy $op_plot
shell sed -n "s/^\.ic /.nodeset /w chop_nodeset.spice" chop_straight.txt
remcirc
source chop_phase.spice
option reltol=1e-6 vntol=1e-9
op
set op_plot = $curplot
setplot const
let straight_out = {$op_plot}.v(out) - {$op_plot}.v(src)
let idd_static = -{$op_plot}.i(vsup)
destroy $op_plot
echo "$&half $&straight_out $&crossed_out $&idd_static" > chopdyn_static.txt

* four periods and a nanosecond, so the last quarter lies inside the data; the edges need steps
* of a few ns, the settled quarters no more than 5 ns (fast) or 10 ns (low power)
setplot const
let tstop = 8*half + 1n
let tmax = 5n + 5n*(half gt 2u)
tran 1n $&tstop 0 $&tmax
rusage tranpoints
let error = v(out) - v(src)
let supply = -i(vsup)
wrdata chopdyn.txt error supply
.endc
.end
