* allrail push-pull output stage with cascoded miller compensation
.subckt allrail_output vdd vss gp gn out cfp cfn

* output devices
xmpo out gp vdd vdd sg13_hv_pmos w=200u l=0.5u ng=25 $ about 200 uA quiescent at tt in fast mode and 38 uA in low power, sources 80 uA into the load at vdd - 0.3 V
xmno out gn vss vss sg13_hv_nmos w=80u l=0.6u ng=10 $ matched to xmpo in current, sinks 80 uA from the load at 0.3 V

* power-down clamps, held off here; power-down will drive their gates
xmpcl gp vdd vdd vdd sg13_hv_pmos w=0.3u l=0.5u ng=1 $ minimum size, pulls gp to vdd to turn xmpo off
xmncl gn vss vss vss sg13_hv_nmos w=0.3u l=0.6u ng=1 $ minimum size, pulls gn to vss to turn xmno off

* miller capacitors to the cascode nodes, the larger through a series resistor
xcc1 cfp out cap_cmim w=18.77u l=18.77u $ 0.53 pF to the nmos-pair side, the smaller share keeps the takeover peak down
xcc2 zero out cap_cmim w=39.9u l=39.9u $ 2.39 pF to the pmos-pair side, together 2.92 pF for the unity-gain frequency at ss_hot
xrz cfn zero vss rppd w=2u l=2.8u $ about 400 ohm added to the cascode source, which lowers the compensation zero for 5 deg at the takeover peak
.ends
