* gain: open-loop dc gain over the output range by the unity-gain loop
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

* input and feedback through 1 kohm, the level shift sets the output
vcm src 0 {0.1 + cm_position*(vdd - 0.2)}
rinp src inp 1k
vprobe out fb dc 0 ac 0
iprobe 0 out dc 0 ac 0
vshift sh fb dc 0
rinn sh inn 1k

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

* From zero the operating point of each level failed every stepping method at ss_cold and took
* the transient fallback, about 20 s each. The levels therefore run on a copy of this deck without
* its control section, reloaded with the previous level's solution as .nodeset, as in the cm bench.
shell sed -n "/^\.control/,/^\.endc/!w gain_circuit.spice" "$inputdir"/*.sp
echo "* gain level" > gain_level.spice
echo ".include gain_circuit.spice" >> gain_level.spice
echo ".include level_nodeset.spice" >> gain_level.spice
echo ".end" >> gain_level.spice

* Until the first reload every operating point starts from zero, where the direct iteration never
* converges, so it is skipped; the reloaded circuits iterate directly from their .nodeset.
optran 0 1 1 5n 20u 0
op
set op_plot = $curplot
setplot const
let vdd_value = {$op_plot}.v(vdd)
destroy $op_plot

* inputs at 0.1 V, mid-supply and vdd - 0.1 V, outputs at seven levels from 0.3 V to vdd - 0.3 V
let inputs = vector(3)
let inputs[0] = 0.1
let inputs[1] = vdd_value/2
let inputs[2] = vdd_value - 0.1
let count = 0
let input_index = 0
while input_index < 3
  let output_index = 0
  while output_index < 7
    let level_in = inputs[input_index]
    let level_out = 0.3 + output_index*(vdd_value - 0.6)/6
    alter vcm dc = level_in
    alter vshift dc = level_in - level_out
    alter vprobe acmag = 1
    alter iprobe acmag = 0
    ac dec 2 0.01 0.1
    set voltage_run = $curplot
    alter vprobe acmag = 0
    alter iprobe acmag = 1
    ac dec 2 0.01 0.1
    set current_run = $curplot
    let vv = {$voltage_run}.v(out)
    let iv = {$voltage_run}.i(vprobe)
    let vi = v(out)
    let ii = i(vprobe)
    let input_level = 0*vi + level_in
    let output_level = 0*vi + level_out

    * output gates and the summing stacks' saturation margins at this level's operating point
    let out_dc = 0*vi + @n.xdut.xcore.xxout_xmno.nsg13_hv_nmos[vds]
    let gn_dc = 0*vi + @n.xdut.xcore.xxout_xmno.nsg13_hv_nmos[vgs]
    let gp_dc = 0*vi + vdd_value - @n.xdut.xcore.xxout_xmpo.nsg13_hv_pmos[vgs]
    let xmn3 = 0*vi + @n.xdut.xcore.xxsum_xmn3.nsg13_hv_nmos[vds] - @n.xdut.xcore.xxsum_xmn3.nsg13_hv_nmos[vdss]
    let xmn4 = 0*vi + @n.xdut.xcore.xxsum_xmn4.nsg13_hv_nmos[vds] - @n.xdut.xcore.xxsum_xmn4.nsg13_hv_nmos[vdss]
    let xmn5 = 0*vi + @n.xdut.xcore.xxsum_xmn5.nsg13_hv_nmos[vds] - @n.xdut.xcore.xxsum_xmn5.nsg13_hv_nmos[vdss]
    let xmn6 = 0*vi + @n.xdut.xcore.xxsum_xmn6.nsg13_hv_nmos[vds] - @n.xdut.xcore.xxsum_xmn6.nsg13_hv_nmos[vdss]
    let xmp3 = 0*vi + @n.xdut.xcore.xxsum_xmp3.nsg13_hv_pmos[vds] - @n.xdut.xcore.xxsum_xmp3.nsg13_hv_pmos[vdss]
    let xmp4 = 0*vi + @n.xdut.xcore.xxsum_xmp4.nsg13_hv_pmos[vds] - @n.xdut.xcore.xxsum_xmp4.nsg13_hv_pmos[vdss]
    let xmp5 = 0*vi + @n.xdut.xcore.xxsum_xmp5.nsg13_hv_pmos[vds] - @n.xdut.xcore.xxsum_xmp5.nsg13_hv_pmos[vdss]
    let xmp6 = 0*vi + @n.xdut.xcore.xxsum_xmp6.nsg13_hv_pmos[vds] - @n.xdut.xcore.xxsum_xmp6.nsg13_hv_pmos[vdss]
    setplot const
    let count = count + 1
    setplot $current_run
    wrdata gain_{$&count}.txt vv iv vi ii input_level output_level out_dc gn_dc gp_dc xmn3 xmn4 xmn5 xmn6 xmp3 xmp4 xmp5 xmp6
    setplot const
    destroy $voltage_run
    destroy $current_run

    * this level's solution for the next; from a .nodeset the iteration can stop within reltol of
    * it, hence 1e-5 as in the cm bench
    op
    wrnodev level_solution.txt
    destroy $curplot
    shell sed -n "s/^\.ic /.nodeset /w level_nodeset.spice" level_solution.txt
    remcirc
    source gain_level.spice
    optran 1 1 1 5n 20u 0
    option reltol=1e-5
    let output_index = output_index + 1
  end
  let input_index = input_index + 1
end
.endc
.end
