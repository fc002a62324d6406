* phasegen: chopper phases at 500 kHz into the gates of both choppers, then chop low mid-phase
.include netlist/allrail_phasegen.spice
.param edge=1n

* the phase generator has a supply of its own, so its current is measured alone
vsup vdd 0 {vdd}
vdrive drive 0 {vdd}

* phase and chop come through small hv inverters, as from the level shifters, so the sources are
* inverted. chop is high from 0.5 us to 5.5 us and phase in the second half of each period from
* 1 us, so chop falls while crossed is on.
vphase phase_in 0 pwl(0 {vdd} 1u {vdd} {1u + edge} 0 2u 0 {2u + edge} {vdd} 3u {vdd} {3u + edge} 0 4u 0 {4u + edge} {vdd}
+ 5u {vdd} {5u + edge} 0 6u 0 {6u + edge} {vdd} 7u {vdd} {7u + edge} 0 8u 0 {8u + edge} {vdd})
vchop chop_in 0 pwl(0 {vdd} 0.5u {vdd} {0.5u + edge} 0 5.5u 0 {5.5u + edge} {vdd})
xmnph phase phase_in 0 0 sg13_hv_nmos w=0.6u l=0.6u
xmpph phase phase_in drive drive sg13_hv_pmos w=1.2u l=0.5u
xmnch chop chop_in 0 0 sg13_hv_nmos w=0.6u l=0.6u
xmpch chop chop_in drive drive sg13_hv_pmos w=1.2u l=0.5u

xdut vdd 0 phase chop straight straight_b crossed crossed_b allrail_phasegen

* choppers' gates, sized as in allrail_chop_in and allrail_chop_sum: the input chopper's switches
* at mid-supply, the summing chopper's near the rail that they switch
vmid mid 0 {vdd/2}
vfoldp foldp 0 {vdd - 0.4}
vfoldn foldn 0 0.4
xmls1 mid straight mid 0 sg13_hv_nmos w=20u l=0.6u ng=4
xmls2 mid straight mid 0 sg13_hv_nmos w=20u l=0.6u ng=4
xmls3 foldp straight foldp vdd sg13_hv_pmos w=40u l=0.5u ng=8
xmls4 foldp straight foldp vdd sg13_hv_pmos w=40u l=0.5u ng=8
xmlsb1 mid straight_b mid vdd sg13_hv_pmos w=40u l=0.5u ng=8
xmlsb2 mid straight_b mid vdd sg13_hv_pmos w=40u l=0.5u ng=8
xmlsb3 foldn straight_b foldn 0 sg13_hv_nmos w=20u l=0.6u ng=4
xmlsb4 foldn straight_b foldn 0 sg13_hv_nmos w=20u l=0.6u ng=4
xmlc1 mid crossed mid 0 sg13_hv_nmos w=20u l=0.6u ng=4
xmlc2 mid crossed mid 0 sg13_hv_nmos w=20u l=0.6u ng=4
xmlc3 foldp crossed foldp vdd sg13_hv_pmos w=40u l=0.5u ng=8
xmlc4 foldp crossed foldp vdd sg13_hv_pmos w=40u l=0.5u ng=8
xmlcb1 mid crossed_b mid vdd sg13_hv_pmos w=40u l=0.5u ng=8
xmlcb2 mid crossed_b mid vdd sg13_hv_pmos w=40u l=0.5u ng=8
xmlcb3 foldn crossed_b foldn 0 sg13_hv_nmos w=20u l=0.6u ng=4
xmlcb4 foldn crossed_b foldn 0 sg13_hv_nmos w=20u l=0.6u ng=4

* wiring to both choppers, as estimated at the top level
cwstraight straight 0 40f
cwstraight_b straight_b 0 40f
cwcrossed crossed 0 40f
cwcrossed_b crossed_b 0 40f

.control
set wr_singlescale
set wr_vecnames
save vsup#branch v(vdd) v(straight) v(straight_b) v(crossed) v(crossed_b) v(phase) v(chop)
tran 0.1n 8.5u 0 5n
rusage tranpoints
let supply_current = -vsup#branch
let supply = v(vdd)
let straight = v(straight)
let straight_b = v(straight_b)
let crossed = v(crossed)
let crossed_b = v(crossed_b)
let phase = v(phase)
let chop = v(chop)
wrdata phasegen_wave.txt supply_current supply straight straight_b crossed crossed_b phase chop
.endc
.end
