* step: follower overshoot on a 20 mV input step at levels across the takeover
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

* follower driven through 1 kohm, the step has a 1 ns edge
vin src 0 pwl(0 1 1 1)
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

* From zero the operating point of each level took the transient fallback at ss_cold. The levels
* therefore run on a copy of this deck without its control section, reloaded with the solution of
* the same level as .nodeset, as in the cm bench.
shell sed -n "/^\.control/,/^\.endc/!w step_circuit.spice" "$inputdir"/*.sp
echo "* step level" > step_level.spice
echo ".include step_circuit.spice" >> step_level.spice
echo ".include level_nodeset.spice" >> step_level.spice
echo ".end" >> step_level.spice

* Until the first reload every operating point starts from zero, where the direct iteration never
* converges, so it is skipped; the reloaded circuits iterate directly from their .nodeset.
optran 0 1 1 5n 20u 0
op
set op_plot = $curplot
setplot const
let vref_value = {$op_plot}.v(xdut.vref)
let fast_mode = {$op_plot}.v(fast) gt {$op_plot}.v(vdd_logic)/2
destroy $op_plot

* low-power mode settles about five times slower
let tstep = 2n + 6n*(1 - fast_mode)
let tstop = 3u + 9u*(1 - fast_mode)
save v(out) v(src)

* twelve levels from vref - 0.3 V to vref + 0.25 V, around the unity-gain frequency's peak
let count = 0
while count < 12
  let level = vref_value - 0.3 + 0.05*count
  let high = level + 0.02
  alter @vin[pwl] = [ 0 $&level 0.5u $&level 0.501u $&high ]
  tran $&tstep $&tstop 0 $&tstep
  rusage tranpoints
  let count = count + 1
  wrdata step_{$&count}.txt v(out) v(src)
  destroy all

  * the next level's operating point from this circuit, at a tolerance tight enough that the
  * iteration does not stop near the old .nodeset
  if count < 12
    let next = level + 0.05
    alter @vin[pwl] = [ 0 $&next 1 $&next ]
    option reltol=1e-5
    op
    wrnodev level_solution.txt
    destroy all
    shell sed -n "s/^\.ic /.nodeset /w level_nodeset.spice" level_solution.txt
    remcirc
    source step_level.spice
    optran 1 1 1 5n 20u 0
    save v(out) v(src)
  end
end
.endc
.end
