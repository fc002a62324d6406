* allrail folded-cascode summing circuit with floating class-ab control
.subckt allrail_summing vdd vss dn1 dn2 dp1 dp2 gp gn ib_top ib_pcas ib_ncas ib_abp ib_abn

* top current sources, 1:6 from the top line
xmptd ib_top ib_top vdd vdd sg13_hv_pmos w=15u l=1.5u ng=2 $ line diode
xmp3 dn1 ib_top vdd vdd sg13_hv_pmos w=90u l=1.5u ng=10 $ 45 uA at gm/id 8, well above the nmos pair's drain current
xmp4 dn2 ib_top vdd vdd sg13_hv_pmos w=90u l=1.5u ng=10 $ matched to xmp3

* pmos cascodes
xmpcb ib_pcas ib_pcas vdd vdd sg13_hv_pmos w=1u l=2u ng=1 $ weak diode on 2.5 uA puts dn1 and dn2 about 0.35 V below vdd
xmp5 al ib_pcas dn1 vdd sg13_hv_pmos w=80u l=1u ng=10 $ 1 um for gain at 125 C, wide to keep its node pole high
xmp6 gp ib_pcas dn2 vdd sg13_hv_pmos w=80u l=1u ng=10 $ matched to xmp5
xcpcas vdd ib_pcas cap_cmim w=26u l=26u $ 1 pF holds the cascode gate, whose diode is 80 kohm, against the miller current

* floating current source
xmp7 bl ib_abp al vdd sg13_hv_pmos w=20u l=0.5u ng=2 $ copy of xmp8
xmn7 al_drop ib_abn bl vss sg13_hv_nmos w=8u l=0.6u ng=1 $ copy of xmn8
xmn7d al al al_drop vss sg13_hv_nmos w=8u l=0.6u ng=2 $ copy of xmn8d

* floating class-ab control
* the nmos half sees gp - gn, up to 2.3 V at 3.6 V, and its impact-ionization current to the
* substrate then grows faster with the node voltages than the cascodes' output conductance, which
* turned the low-power loop gain negative at dc. A diode in its drain takes about 1 V of that.
xmp8 gn ib_abp gp vdd sg13_hv_pmos w=20u l=0.5u ng=2 $ half the branch current at the quiescent point
xmn8 gp_drop ib_abn gn vss sg13_hv_nmos w=8u l=0.6u ng=1 $ half the branch current at the quiescent point
xmn8d gp gp gp_drop vss sg13_hv_nmos w=8u l=0.6u ng=2 $ drain diode, leaves xmn8 0.3 V at ss_cold and 3.0 V

* nmos cascodes
xmncb ib_ncas ib_ncas vss vss sg13_hv_nmos w=0.3u l=3u ng=1 $ weak diode on 2.5 uA puts dp1 and dp2 about 0.4 V above vss
xmn5 bl ib_ncas dp1 vss sg13_hv_nmos w=60u l=1.5u ng=8 $ 1.5 um for gain at 125 C above the 2 um mirror
xmn6 gn ib_ncas dp2 vss sg13_hv_nmos w=60u l=1.5u ng=8 $ matched to xmn5
xcncas ib_ncas vss cap_cmim w=26u l=26u $ 1 pF holds the cascode gate against the miller current

* bottom mirror, input through xmn5
xmn3 dp1 bl vss vss sg13_hv_nmos w=24u l=2u ng=4 $ up to 70 uA at gm/id about 6, 2 um so its pole sits at six times the ugf at ff_cold
xmn4 dp2 bl vss vss sg13_hv_nmos w=24u l=2u ng=4 $ matched to xmn3

* class-ab bias stacks
xmp9 abp1 abp1 vdd vdd sg13_hv_pmos w=5u l=0.5u ng=1 $ output pmos replica, sets the quiescent current
xmp10 ib_abp ib_abp abp1 vdd sg13_hv_pmos w=12.5u l=0.5u ng=2 $ xmp8 replica at the line current
xmn9 abn1 abn1 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 $ output nmos replica, sets the quiescent current
xmn10 ib_abn ib_abn abn1 vss sg13_hv_nmos w=5u l=0.6u ng=1 $ xmn8 replica at the line current
.ends
