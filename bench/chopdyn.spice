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

* With any .nodeset in the circuit, ngspice iterates once more before it accepts each step of gmin
* stepping, and gmin stepping then converged at ss_cold where it had failed and the transient
* fallback took over. The lines set the phase generator's straight state, which the logic inputs
* fix; these names follow allrail_phasegen.
* The circuit that the phases reload leaves these lines out.
.nodeset v(xdut.xphase.pn)={vdd} v(xdut.xphase.request)=0 v(xdut.xphase.delay_b)={vdd} v(xdut.xphase.delayed)=0
.nodeset v(xdut.xphase.straight_n)={vdd} v(xdut.xphase.straight_x)={vdd} v(xdut.xphase.crossed_n)={vdd}
.nodeset v(xdut.xphase.st1)=0 v(xdut.straight)={vdd} v(xdut.xphase.sb1)=0 v(xdut.xphase.sb2)={vdd} v(xdut.straight_b)=0
.nodeset v(xdut.xphase.cx1)=0 v(xdut.xphase.cx2)={vdd} v(xdut.crossed)=0 v(xdut.xphase.cy1)=0 v(xdut.crossed_b)={vdd}

.control
set wr_singlescale
set wr_vecnames

* The static phases are solved from .nodesets written with full precision by print all (wrnodev
* keeps six digits, from which the tight solution failed at ss_cold), without branch currents and
* the devices' internal nodes. ngspice's shell drops the spaces in quoted patterns, so the
* commands below use none. The crossed phase cannot start from zero, because gmin stepping
* resolves the level shifters straight first and then throws the choppers across, so it starts
* from the straight solution with the logic nodes below set crossed. These names follow
* allrail_levelup and allrail_phasegen.
shell sed -n -e "/^\.control/,/^\.endc/d" -e "/^\.nodeset/d" -e "wchop_circuit.spice" "$inputdir"/*.sp
echo "* chopped phase" > chop_phase.spice
echo ".include chop_circuit.spice" >> chop_phase.spice
echo ".include chop_nodeset.spice" >> chop_phase.spice
echo ".include chop_logic.spice" >> chop_phase.spice
echo ".end" >> chop_phase.spice
echo "* no logic nodes set" > chop_logic.spice

* straight with chop low, whose stepping converges more often than with chop high, then with
* chop high from its solution, crossed from that, then both at a tolerance tight enough for a
* microvolt. The first operating point starts from zero, where the direct iteration never
* converges, so it is skipped.
alter vchop dc = 0
optran 0 1 1 5n 20u 0
op
optran 1 1 1 5n 20u 0
set op_plot = $curplot
setplot const
let vdd_value = {$op_plot}.v(vdd)
let logic_high = {$op_plot}.v(vdd_logic)
let half = 1u + 3u*({$op_plot}.v(fast) lt logic_high/2)
setplot $op_plot
print all > chop_straight.txt
destroy $op_plot
echo "* logic nodes with chop high" > chop_logic.spice
echo ".nodeset v(chop)=$&logic_high" >> chop_logic.spice
echo ".nodeset v(xdut.chop_hv)=$&vdd_value" >> chop_logic.spice
echo ".nodeset v(xdut.xshift_chop.in_b)=0" >> chop_logic.spice
echo ".nodeset v(xdut.xshift_chop.latch_b)=0" >> chop_logic.spice
echo ".nodeset v(xdut.xshift_chop.latch)=$&vdd_value" >> chop_logic.spice
echo ".nodeset v(xdut.xshift_chop.latch_buf)=0" >> chop_logic.spice
echo ".nodeset v(xdut.xphase.na)=0" >> chop_logic.spice
shell grep -v -e branch -e "^n[.]" chop_straight.txt | tr -d "[:blank:]" | sed -n -e "s/=/)=/" -e "s/^/.nodeset v(/w chop_nodeset.spice"
remcirc
source chop_phase.spice
op
print all > chop_straight.txt
destroy $curplot
echo "* logic nodes of the crossed phase" > chop_logic.spice
echo ".nodeset v(phase)=$&logic_high" >> chop_logic.spice
echo ".nodeset v(xdut.phase_hv)=$&vdd_value" >> chop_logic.spice
echo ".nodeset v(xdut.xshift_phase.in_b)=0" >> chop_logic.spice
echo ".nodeset v(xdut.xshift_phase.latch_b)=0" >> chop_logic.spice
echo ".nodeset v(xdut.xshift_phase.latch)=$&vdd_value" >> chop_logic.spice
echo ".nodeset v(xdut.xshift_phase.latch_buf)=0" >> chop_logic.spice
echo ".nodeset v(xdut.xphase.na)=0" >> chop_logic.spice
echo ".nodeset v(xdut.xphase.pn)=0" >> chop_logic.spice
echo ".nodeset v(xdut.xphase.request)=$&vdd_value" >> chop_logic.spice
echo ".nodeset v(xdut.xphase.delay_b)=0" >> chop_logic.spice
echo ".nodeset v(xdut.xphase.delayed)=$&vdd_value" >> chop_logic.spice
echo ".nodeset v(xdut.xphase.straight_n)=0" >> chop_logic.spice
echo ".nodeset v(xdut.xphase.crossed_n)=0" >> chop_logic.spice
echo ".nodeset v(xdut.xphase.crossed_x)=0" >> chop_logic.spice
echo ".nodeset v(xdut.xphase.st1)=$&vdd_value" >> chop_logic.spice
echo ".nodeset v(xdut.straight)=0" >> chop_logic.spice
echo ".nodeset v(xdut.xphase.sb1)=$&vdd_value" >> chop_logic.spice
echo ".nodeset v(xdut.xphase.sb2)=0" >> chop_logic.spice
echo ".nodeset v(xdut.straight_b)=$&vdd_value" >> chop_logic.spice
echo ".nodeset v(xdut.xphase.cx1)=$&vdd_value" >> chop_logic.spice
echo ".nodeset v(xdut.xphase.cx2)=0" >> chop_logic.spice
echo ".nodeset v(xdut.crossed)=$&vdd_value" >> chop_logic.spice
echo ".nodeset v(xdut.xphase.cy1)=$&vdd_value" >> chop_logic.spice
echo ".nodeset v(xdut.crossed_b)=0" >> chop_logic.spice
shell grep -v -e branch -e "^n[.]" chop_straight.txt | tr -d "[:blank:]" | sed -n -e "s/=/)=/" -e "s/^/.nodeset v(/w chop_nodeset.spice"
remcirc
source chop_phase.spice
alter vhold dc = logic_high
op
print all > chop_crossed.txt
destroy $curplot
echo "* no logic nodes set" > chop_logic.spice
shell grep -v -e branch -e "^n[.]" chop_straight.txt | tr -d "[:blank:]" | sed -n -e "s/=/)=/" -e "s/^/.nodeset v(/w chop_nodeset.spice"
remcirc
source chop_phase.spice
option reltol=1e-5 vntol=1e-9
op
set op_plot = $curplot
setplot const
let straight_error = {$op_plot}.v(out) - {$op_plot}.v(src)
let straight_gate = {$op_plot}.v(xdut.straight)
let idd_static = -{$op_plot}.i(vsup)
destroy $op_plot
shell grep -v -e branch -e "^n[.]" chop_crossed.txt | tr -d "[:blank:]" | sed -n -e "s/=/)=/" -e "s/^/.nodeset v(/w chop_nodeset.spice"
remcirc
source chop_phase.spice
alter vhold dc = logic_high
option reltol=1e-5 vntol=1e-9
op
set op_plot = $curplot
setplot const
let crossed_error = {$op_plot}.v(out) - {$op_plot}.v(src)
let crossed_gate = {$op_plot}.v(xdut.crossed)
destroy $op_plot
echo "$&half $&straight_error $&crossed_error $&idd_static $&straight_gate $&crossed_gate $&vdd_value" > chopdyn_static.txt

* four periods and a nanosecond, from the straight solution; the edges need steps of a few ns,
* the settled quarters no more than 5 ns (fast) or 10 ns (low power)
shell grep -v -e branch -e "^n[.]" chop_straight.txt | tr -d "[:blank:]" | sed -n -e "s/=/)=/" -e "s/^/.nodeset v(/w chop_nodeset.spice"
remcirc
source chop_phase.spice
option reltol=1e-5 vntol=1e-9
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
