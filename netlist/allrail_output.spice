* allrail push-pull output stage with cascoded miller compensation
.subckt allrail_output vdd vss gp gn out cfp cfn

* output devices
xmpo out gp vdd vdd sg13_hv_pmos w=200u l=0.5u ng=25 $ about 190 uA quiescent at tt, sources 80 uA into the load at vdd - 0.3 V
xmno out gn vss vss sg13_hv_nmos w=80u l=0.6u ng=10 $ about 190 uA quiescent at tt, sinks 80 uA from the load at 0.3 V

* power-down clamps, held off here; power-down will drive their gates
xmpcl gp vdd vdd vdd sg13_hv_pmos w=0.3u l=0.5u ng=1 $ minimum size, pulls gp to vdd to turn xmpo off
xmncl gn vss vss vss sg13_hv_nmos w=0.3u l=0.6u ng=1 $ minimum size, pulls gn to vss to turn xmno off

* miller capacitors to the cascode nodes
xcc1 cfp out cap_cmim w=18.32u l=18.32u $ 0.50 pF to the nmos-pair side, the smaller share keeps the takeover peak down
xcc2 zero out cap_cmim w=38.94u l=38.94u $ 2.27 pF to the pmos-pair side, together 2.77 pF for the unity-gain frequency at ss_hot
xrz cfn zero vss rppd w=2u l=3.6u $ about 500 ohm, a zero near 130 MHz that returns phase at the takeover peak
.ends
