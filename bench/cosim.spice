* cosim: allrail_chopctl in icarus through d_cosim, chopping the follower at 500 kHz in fast mode
.include netlist/allrail.spice
.param fast=1 cm_position=0 div_select=0

* supply, chip clock at 4 MHz and the logic's static pins; reset is released at 0.5 us
vsup vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vclk clk 0 pulse(0 {vdd_logic} 125n 0.5n 0.5n 124.5n 250n)
vrst rst_n 0 pwl(0 0 0.5u 0 0.5005u {vdd_logic})
vchop chop 0 {vdd_logic}
vdiv1 div1 0 {vdd_logic*floor(div_select/2)}
vdiv0 div0 0 {vdd_logic*(div_select - 2*floor(div_select/2))}
vfast fastsrc 0 {vdd_logic*fast}
rfast fastsrc fast 1k

* the rtl; one threshold for its inputs, because an edge through an unknown level is two edges
* to verilog, and an unknown output drives low, as the reset leaves them
aread [clk rst_n chop div1 div0] [clk_d rst_d chop_d div1_d div0_d] logic_in
.model logic_in adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2}
alogic [clk_d rst_d chop_d div1_d div0_d] [chop_on_d phase_d sample_d] chopctl
.model chopctl d_cosim simulation="ivlng" sim_args=["chopctl.vvp"]
adrive [chop_on_d phase_d sample_d] [chop_on_src phase_src sample] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd_logic} out_undef=0 t_rise=0.5n t_fall=0.5n

* logic outputs through 1 kohm, the sample strobe into an adc's pin
rchop_on chop_on_src chop_on 1k
rphase phase_src phase 1k
csample sample 0 10f

* amplifier and load
xdut vdd 0 vdd_logic inp inn out fast chop_on phase allrail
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

* the rtl is compiled in the run's folder before d_cosim loads it
shell iverilog -g2012 -o chopctl.vvp -s allrail_chopctl_cosim $ROOT/bench/cosim/allrail_chopctl_cosim.sv $ROOT/rtl/allrail_chopctl.sv

* reset, start and four periods; the edges need steps of a few ns, the settled quarters 5 ns
option reltol=1e-5 vntol=1e-9
tran 1n 9.9u 0 5n
rusage tranpoints
let error = v(out) - v(src)
wrdata cosim.txt error v(clk) v(phase) v(chop_on) v(sample) v(xdut.straight) v(xdut.crossed) v(vdd) v(vdd_logic)
.endc
.end
