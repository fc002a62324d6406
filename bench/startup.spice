* startup: followers at a quarter and three quarters of the supply through supply events
.include netlist/allrail.spice
.param fast=1 cm_position=0.5

* supply, mode pin tied through 1 kohm to the supply or to ground
vsup vdd 0 pwl(0 0 1u {vdd})
efast fastsrc2 0 vdd 0 {fast}
rfast fastsrc2 fast 1k

* inputs from dividers on the supply, 1 kohm source resistance each
rlow_top vdd low 4k
rlow_bottom low 0 1.3333k
rhigh_top vdd high 1.3333k
rhigh_bottom high 0 4k
vstep low lowin pwl(0 0 1 0)

* two followers with their loads
xlow vdd 0 lowin outlow outlow_fb fast allrail
rlow_fb outlow outlow_fb 1k
cload_low outlow 0 10p
rload_low outlow mid 20k
xhigh vdd 0 high outhigh outhigh_fb fast allrail
rhigh_fb outhigh outhigh_fb 1k
cload_high outhigh 0 10p
rload_high outhigh mid 20k
emid mid 0 vdd 0 0.5
vtop top 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
op
set op_plot = $curplot
setplot const
let top = {$op_plot}.v(top)
destroy $op_plot
save v(vdd) v(lowin) v(outlow) v(high) v(outhigh)

* ramp of 1 us, tmax of a two-thousandth of the run because the kit's models stall on start-up with longer steps
tran 10n 40u 0 20n
rusage tranpoints
wrdata startup_1.txt v(vdd) v(lowin) v(outlow) v(high) v(outhigh)
destroy all

* ramp of 100 us
alter @vsup[pwl] = [ 0 0 100e-6 $&top ]
tran 50n 150u 0 75n
rusage tranpoints
wrdata startup_2.txt v(vdd) v(lowin) v(outlow) v(high) v(outhigh)
destroy all

* ramp of 3 ms, tmax 0.25 us because 0.5 us stopped on a too small step near 1 V on the extracted core
alter @vsup[pwl] = [ 0 0 3e-3 $&top ]
tran 0.25u 3.05m 0 0.25u
rusage tranpoints
wrdata startup_3.txt v(vdd) v(lowin) v(outlow) v(high) v(outhigh)
destroy all

* ramp that stalls at 1.4 V for 200 us
alter @vsup[pwl] = [ 0 0 10e-6 1.4 210e-6 1.4 220e-6 $&top ]
tran 100n 260u 0 130n
rusage tranpoints
wrdata startup_4.txt v(vdd) v(lowin) v(outlow) v(high) v(outhigh)
destroy all

* dip to 1.0 V from a powered state, then 50 mV on the low follower's input for the slope check
alter @vsup[pwl] = [ 0 $&top 10e-6 $&top 11e-6 1.0 31e-6 1.0 32e-6 $&top ]
alter @vstep[pwl] = [ 0 0 100e-6 0 101e-6 0.05 ]
tran 20n 120u 0 60n
rusage tranpoints
wrdata startup_5.txt v(vdd) v(lowin) v(outlow) v(high) v(outhigh)
.endc
.end
