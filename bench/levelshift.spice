* levelshift: 1.2 V logic to vdd, two shifters with the loads of fast_hv and phase_hv, toggled at 500 kHz
.include netlist/allrail_levelup.spice
.param vdd_logic=1.2

* supplies, one vdd source a shifter so that each one's current is its own
vlogic vdd_logic 0 {vdd_logic}
vshift_fast vdd_fast 0 {vdd}
vshift_phase vdd_phase 0 {vdd}
vload vdd 0 {vdd}

* stimulus, inverted by the drivers: in low until 0.5 us, then 1 us high and 1 us low, twice
vstim stim 0 pwl(0 {vdd_logic} 0.5u {vdd_logic} 0.5005u 0 1.5u 0 1.5005u {vdd_logic}
+ 2.5u {vdd_logic} 2.5005u 0 3.5u 0 3.5005u {vdd_logic})

* drivers sized as the kit's sg13g2_inv_1 on vdd_logic
xdrv_fast_n in_fast stim 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xdrv_fast_p in_fast stim vdd_logic vdd_logic sg13_lv_pmos w=1.12u l=0.13u ng=1
xdrv_phase_n in_phase stim 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xdrv_phase_p in_phase stim vdd_logic vdd_logic sg13_lv_pmos w=1.12u l=0.13u ng=1
cwire_in_fast in_fast 0 5f
cwire_in_phase in_phase 0 5f

xfast vdd_fast vdd_logic 0 in_fast out_fast allrail_levelup
xphase vdd_phase vdd_logic 0 in_phase out_phase allrail_levelup

* fast_hv: the bias's mode-buffer inverter and 15 fF of wire
xmf1n fast_bar out_fast 0 0 sg13_hv_nmos w=0.3u l=5u ng=1
xmf1p fast_bar out_fast vdd vdd sg13_hv_pmos w=1.2u l=5u ng=1
cfast_bar fast_bar 0 5f
cwire_fast out_fast 0 15f

* phase_hv: the phase generator's input gates and 15 fF of wire
cgates_phase out_phase 0 15f
cwire_phase out_phase 0 15f

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vdd_logic) v(in_fast) v(out_fast) v(in_phase) v(out_phase) i(vshift_fast) i(vshift_phase)
tran 0.1n 4.5u 0 2n
rusage tranpoints
wrdata levelshift.txt v(vdd) v(vdd_logic) v(in_fast) v(out_fast) v(in_phase) v(out_phase) i(vshift_fast) i(vshift_phase)
.endc
.end
