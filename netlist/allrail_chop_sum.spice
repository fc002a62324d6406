* allrail summing chopper: folding nodes to the cascodes, straight or crossed
.subckt allrail_chop_sum vdd vss dn1 dn2 dp1 dp2 sn1 sn2 sp1 sp2 straight straight_b crossed crossed_b

* the gates take the input chopper's non-overlapping phases the other way round, so a switch
* here is on whenever the opposite phase is off and both pairs conduct in the gap: these nodes
* carry the top sources' and the mirror's dc current, which must never be left without a path

* pmos switches on the nmos pair's side, near vdd
xmps1 dn1 crossed sn1 vdd sg13_hv_pmos w=40u l=0.5u ng=8 $ straight, about 120 ohm at ss_hot, for the folding-node pole
xmps2 dn2 crossed sn2 vdd sg13_hv_pmos w=40u l=0.5u ng=8 $ matched to xmps1
xmpc1 dn1 straight sn2 vdd sg13_hv_pmos w=40u l=0.5u ng=8 $ crossed, matched to xmps1
xmpc2 dn2 straight sn1 vdd sg13_hv_pmos w=40u l=0.5u ng=8 $ matched to xmpc1

* nmos switches on the pmos pair's side, near vss
xmns1 dp1 crossed_b sp1 vss sg13_hv_nmos w=20u l=0.6u ng=4 $ straight, about 100 ohm at ss_hot
xmns2 dp2 crossed_b sp2 vss sg13_hv_nmos w=20u l=0.6u ng=4 $ matched to xmns1
xmnc1 dp1 straight_b sp2 vss sg13_hv_nmos w=20u l=0.6u ng=4 $ crossed, matched to xmns1
xmnc2 dp2 straight_b sp1 vss sg13_hv_nmos w=20u l=0.6u ng=4 $ matched to xmnc1
.ends
