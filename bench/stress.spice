* stress: largest device voltages in both modes, at the ends of the range and on a full-swing step
.include netlist/allrail.spice
.param fast=1 cm_position=0.5

* supply and mode pin, driven to the rails
vsup vdd 0 {vdd}
vfast fastsrc 0 {vdd_logic*fast}
rfast fastsrc fast 1k

* logic supply, chopper held straight
vlogic vdd_logic 0 {vdd_logic}
rchop chop 0 1k
rphase phase 0 1k

* amplifier and load, named short so that show prints whole device names
x vdd 0 vdd_logic inp inn out fast chop phase allrail
cload out 0 10p
rload out mid 20k
vmid mid 0 {vdd/2}

* follower through 1 kohm, a full-swing step with 20 ns edges
vin step 0 pwl(0 0.1 1u 0.1 1.02u {vdd - 0.1} 4u {vdd - 0.1} 4.02u 0.1)
vlevel src step dc 0
rinp src inp 1k
rinn out inn 1k

.control
set width=1000
op
set op_plot = $curplot
setplot const
let top = {$op_plot}.v(vdd)
let mode_level = {$op_plot}.v(fastsrc)
let logic_top = {$op_plot}.v(vdd_logic)
destroy $op_plot

* operating points at both ends in both modes
let swing = top - 0.2
let count = 0
while count < 4
  if count = 0
    alter vfast dc = logic_top
  end
  if count = 1
    alter vlevel dc = swing
  end
  if count = 2
    alter vfast dc = 0
  end
  if count = 3
    alter vlevel dc = 0
  end
  op
  set op_plot = $curplot
  setplot const
  let count = count + 1
  setplot $op_plot
  show all : vgs vds > stress_op_{$&count}.txt
  setplot const
  destroy $op_plot
end

* output devices on the step, in the mode of the deck
alter vfast dc = mode_level
set wr_singlescale
set wr_vecnames
tran 2n 7u 0 10n
rusage tranpoints
let supply = v(vdd)
let gate_p = v(x.xcore.gp)
let gate_n = v(x.xcore.gn)
let output = v(out)
wrdata stress_step.txt supply gate_p gate_n output
.endc
.end
