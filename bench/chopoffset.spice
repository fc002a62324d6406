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
* The static phases are solved from .nodesets written with full precision by print all (wrnodev
* keeps six digits, from which the tight solution failed at ss_cold), without branch currents and
* the devices' internal nodes. ngspice's shell drops the spaces in quoted patterns, so the
* commands below use none. The crossed phase cannot start from zero, because gmin stepping
* resolves the level shifters straight first and then throws the choppers across, so it starts
* from the straight solution with the logic nodes below set crossed. These names follow
* allrail_levelup and allrail_phasegen.
shell sed -n "/^\.control/,/^\.endc/!w chop_circuit.spice" "$inputdir"/*.sp
echo "* chopped phase" > chop_phase.spice
echo ".include chop_circuit.spice" >> chop_phase.spice
echo ".include chop_nodeset.spice" >> chop_phase.spice
echo ".include chop_logic.spice" >> chop_phase.spice
echo ".end" >> chop_phase.spice
echo "* no logic nodes set" > chop_logic.spice

* The first operating point starts from zero, where the direct iteration never converged and only
* delayed gmin stepping by about a second, so it is skipped. Where every stepping method fails
* (ss_cold), the transient fallback over 5 us lands within 8 uV of the configuration's 20 us, which
* is inside the operating point's tolerance at 0.1 V, in a third of the time.
optran 0 1 1 5n 5u 0

* straight with chop low, whose stepping converges more often than with chop high; the choppers'
* gates sit as with chop high and phase low, and only the logic inside the shifter and the phase
* generator differs
alter vchop dc = 0
op
set op_plot = $curplot
setplot const
let vdd_value = {$op_plot}.v(vdd)
let logic_high = {$op_plot}.v(vdd_logic)
let straight_loose = {$op_plot}.v(out) - {$op_plot}.v(src)
setplot $op_plot
print all > chop_straight.txt
destroy $op_plot
optran 1 1 1 5n 5u 0

* crossed, with chop and phase high, from the straight solution
echo "* logic nodes of the crossed phase" > chop_logic.spice
echo ".nodeset v(chop)=$&logic_high" >> chop_logic.spice
echo ".nodeset v(xdut.chop_hv)=$&vdd_value" >> chop_logic.spice
echo ".nodeset v(xdut.xshift_chop.in_b)=0" >> chop_logic.spice
echo ".nodeset v(xdut.xshift_chop.latch_b)=0" >> chop_logic.spice
echo ".nodeset v(xdut.xshift_chop.latch)=$&vdd_value" >> chop_logic.spice
echo ".nodeset v(xdut.xshift_chop.latch_buf)=0" >> chop_logic.spice
echo ".nodeset v(xdut.xphase.na)=0" >> chop_logic.spice
echo ".nodeset v(phase)=$&logic_high" >> chop_logic.spice
echo ".nodeset v(xdut.phase_hv)=$&vdd_value" >> chop_logic.spice
echo ".nodeset v(xdut.xshift_phase.in_b)=0" >> chop_logic.spice
echo ".nodeset v(xdut.xshift_phase.latch_b)=0" >> chop_logic.spice
echo ".nodeset v(xdut.xshift_phase.latch)=$&vdd_value" >> chop_logic.spice
echo ".nodeset v(xdut.xshift_phase.latch_buf)=0" >> chop_logic.spice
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
alter vphase dc = logic_high
op
set op_plot = $curplot
setplot const
let crossed_loose = {$op_plot}.v(out) - {$op_plot}.v(src)
setplot $op_plot
print all > chop_crossed.txt
destroy $op_plot
echo "* no logic nodes set" > chop_logic.spice

* both phases again at the tight tolerance. 1e-6 failed at ss_cold from the solution itself for
* some samples; at 1e-5 the two solutions differ from the loose ones by well under a microvolt,
* which the post script prints
shell grep -v -e branch -e "^n[.]" chop_straight.txt | tr -d "[:blank:]" | sed -n -e "s/=/)=/" -e "s/^/.nodeset v(/w chop_nodeset.spice"
remcirc
source chop_phase.spice
alter vchop dc = 0
option reltol=1e-5 vntol=1e-9
op
set op_plot = $curplot
setplot const
let straight_error = {$op_plot}.v(out) - {$op_plot}.v(src)
let straight_gate = {$op_plot}.v(xdut.straight)
destroy $op_plot
shell grep -v -e branch -e "^n[.]" chop_crossed.txt | tr -d "[:blank:]" | sed -n -e "s/=/)=/" -e "s/^/.nodeset v(/w chop_nodeset.spice"
remcirc
source chop_phase.spice
alter vphase dc = logic_high
option reltol=1e-5 vntol=1e-9
op
set op_plot = $curplot
setplot const
let crossed_error = {$op_plot}.v(out) - {$op_plot}.v(src)
let crossed_gate = {$op_plot}.v(xdut.crossed)
destroy $op_plot
echo "$&straight_error $&crossed_error $&straight_gate $&crossed_gate $&vdd_value $&straight_loose $&crossed_loose" > chopoffset_points.txt
.endc
.end
