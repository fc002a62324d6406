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
option reltol=1e-8 vntol=1e-10 abstol=1e-15

* static phases: straight, then crossed by the hold source
op
set op_plot = $curplot
setplot const
let logic_high = {$op_plot}.v(vdd_logic)
let half = {$op_plot}.v(vdd_logic)*0 + 1u + 3u*(1 - ({$op_plot}.v(fast) gt {$op_plot}.v(vdd_logic)/2))
let straight_out = {$op_plot}.v(out) - {$op_plot}.v(src)
let idd_static = -{$op_plot}.i(vsup)
destroy $op_plot
alter vhold dc = logic_high
op
set op_plot = $curplot
setplot const
let crossed_out = {$op_plot}.v(out) - {$op_plot}.v(src)
destroy $op_plot
alter vhold dc = 0
echo "$&half $&straight_out $&crossed_out $&idd_static" > chopdyn_static.txt

* four periods and a nanosecond, so the last quarter lies inside the data
option reltol=1e-6
let tstop = 8*half + 1n
let tmax = 5n + 5n*(half gt 2u)
tran 1n $&tstop 0 $&tmax
rusage tranpoints
let error = v(out) - v(src)
let supply = -i(vsup)
wrdata chopdyn.txt error supply
.endc
.end
