* cm: unity-gain loop gain over the input common-mode range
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

* input and feedback through 1 kohm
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

* ngspice starts every analysis from zero, and from zero its iterative operating point fails on
* this loop and falls back to gmin or source stepping or the transient operating point at nearly
* every level. The levels therefore run on a copy of this deck without its control section (the
* only .sp file in the run folder), reloaded with the solution of a recent level as .nodeset, from
* which the direct iteration converges.
shell sed -n "/^\.control/,/^\.endc/!w cm_circuit.spice" "$inputdir"/*.sp
echo "* cm level" > cm_level.spice
echo ".include cm_circuit.spice" >> cm_level.spice
echo ".include cm_nodeset.spice" >> cm_level.spice
echo ".end" >> cm_level.spice

* Until the first reload every operating point starts from zero, where the direct iteration never
* converges, so it is skipped; the reloaded circuits iterate directly from their .nodeset.
optran 0 1 1 5n 20u 0
op
set op_plot = $curplot
let pole_mhz = @n.xdut.xcore.xxsum_xmn3.nsg13_hv_nmos[gm]/(2*pi*(@n.xdut.xcore.xxsum_xmn3.nsg13_hv_nmos[cgg] + @n.xdut.xcore.xxsum_xmn4.nsg13_hv_nmos[cgg]))/1e6
echo "mirror_pole_mhz = $&pole_mhz"
setplot const
let vdd_value = {$op_plot}.v(vdd)
let vref_value = {$op_plot}.v(xdut.vref)
destroy $op_plot

* held levels from 0.1 V to VDD - 0.1 V, 20 mV apart across the takeover and above VDD - 0.4 V
* and 50 mV elsewhere, then true followers at both ends, each level with Tian's voltage and
* current runs
let takeover_low = vref_value - 0.3
let takeover_high = vref_value + 0.3
let nmos_end = vdd_value - 0.4
let top = vdd_value - 0.1 + 1e-6
let held = 1
let level = 0.1
let count = 0
let since_reload = 2
while level < top
  alter vcm dc = level
  if held
    alter vshift dc = level - vdd_value/2
  else
    alter vshift dc = 0
  end
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 6 0.1 1g
  set voltage_run = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 6 0.1 1g
  set current_run = $curplot
  let vv = {$voltage_run}.v(out)
  let iv = {$voltage_run}.i(vprobe)
  let vi = v(out)
  let ii = i(vprobe)
  let vcm_level = 0*vi + level
  let out_dc = 0*vi + @n.xdut.xcore.xxout_xmno.nsg13_hv_nmos[vds]
  if held
    let out_target = 0*vi + vdd_value/2
  else
    let out_target = 0*vi + level
  end
  setplot const
  let count = count + 1
  setplot $current_run
  if held
    wrdata held_{$&count}.txt vv iv vi ii vcm_level out_dc out_target
  else
    wrdata follower_{$&count}.txt vv iv vi ii vcm_level out_dc out_target
  end
  setplot const
  destroy $voltage_run
  destroy $current_run

  * reload after every third level: each reload takes longer than the one before, and a .nodeset
  * six levels old led the iteration astray at ss_cold. From a .nodeset one level old the iteration
  * stopped within reltol=1e-4 of it, up to 0.4% off in unity-gain frequency, hence 1e-5.
  let since_reload = since_reload + 1
  if since_reload >= 3
    op
    wrnodev cm_solution.txt
    destroy $curplot
    shell sed -n "s/^\.ic /.nodeset /w cm_nodeset.spice" cm_solution.txt
    remcirc
    source cm_level.spice
    optran 1 1 1 5n 20u 0
    option reltol=1e-5
    let since_reload = 0
  end

  * next level
  if held
    let level_step = 0.05
    if level >= takeover_low
      let level_step = 0.02
    end
    if level >= takeover_high
      let level_step = 0.05
    end
    if level >= nmos_end
      let level_step = 0.02
    end
    let level = level + level_step
    if level >= top
      let held = 0
      let level = 0.1
      let count = 0
    end
  else
    if count = 2
      break
    end
    let level = vdd_value - 0.1
  end
end
.endc
.end
