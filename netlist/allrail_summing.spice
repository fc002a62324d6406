* allrail folded-cascode summing circuit with floating class-ab control
.subckt allrail_summing vdd vss dn1 dn2 dp1 dp2 sn1 sn2 sp1 sp2 gp gn ib_top ib_pcas ib_ncas ib_abp ib_abn

* top current sources, 1:6 from the top line
xmptd ib_top ib_top vdd vdd sg13_hv_pmos w=15u l=1.5u ng=2 $ line diode
xmp3 dn1 ib_top vdd vdd sg13_hv_pmos w=90u l=1.5u ng=10 $ 45 uA at gm/id 8, well above the nmos pair's drain current
xmp4 dn2 ib_top vdd vdd sg13_hv_pmos w=90u l=1.5u ng=10 $ matched to xmp3

* pmos cascodes
* the cascode gate comes from a replica of a top source and its cascode in series on a sixth of their
* current, so the top sources' margin follows current and threshold over corners and modes
xmpmr pcas_rep ib_top vdd vdd sg13_hv_pmos w=22.5u l=1.5u ng=3 $ 1.5 times the top line diode at the same current, inside triode so the gate settles fast
xmpcr ib_pcas ib_pcas pcas_rep vdd sg13_hv_pmos w=3.2u l=1u ng=1 $ six times the cascodes' density, lifts the top sources above saturation
xmp5 al ib_pcas sn1 vdd sg13_hv_pmos w=120u l=1u ng=15 $ 1 um for gain at 125 C, wide for a small saturation voltage at ff_hot
xmp6 gp ib_pcas sn2 vdd sg13_hv_pmos w=120u l=1u ng=15 $ matched to xmp5
xcpcas vdd ib_pcas cap_cmim w=26u l=26u $ 1 pF holds the cascode gate against the miller current

* floating current source
xmp7 bl ib_abp al vdd sg13_hv_pmos w=20u l=0.5u ng=2 $ copy of xmp8
xmn7 al_drop ib_abn bl vss sg13_hv_nmos w=2u l=0.6u ng=1 $ quarter of xmn8, so xmp7 keeps current and al stays fast in low power at 125 C
xmn7d al al al_drop vss sg13_hv_nmos w=8u l=0.6u ng=2 $ copy of xmn8d

* floating class-ab control
* the nmos half sees gp - gn, up to 2.3 V at 3.6 V, and its impact-ionization current to the
* substrate then grows faster with the node voltages than the cascodes' output conductance, which
* turned the low-power loop gain negative at dc. A diode in its drain takes about 1 V of that.
xmp8 gn ib_abp gp vdd sg13_hv_pmos w=20u l=0.5u ng=2 $ half the branch current at the quiescent point
xmn8 gp_drop ib_abn gn vss sg13_hv_nmos w=8u l=0.6u ng=1 $ half the branch current at the quiescent point
xmn8d gp gp gp_drop vss sg13_hv_nmos w=8u l=0.6u ng=2 $ drain diode, leaves xmn8 0.3 V at ss_cold and 3.0 V

* nmos cascodes
* the same arrangement: a mirror replica and a cascode replica in series on a copy of the top line
xmnmd ib_ncas ib_ncas vss vss sg13_hv_nmos w=4.3u l=2u ng=1 $ mirror replica diode on the cascode line, near the mirror's gate at its largest current
xmpnf ncas ib_top vdd vdd sg13_hv_pmos w=15u l=1.5u ng=2 $ copy of the top line, a sixth of a top source
xmncr ncas ncas ncas_rep vss sg13_hv_nmos w=2u l=1.5u ng=1 $ ten times the cascodes' density, lifts the mirror above saturation
xmnmr ncas_rep ib_ncas vss vss sg13_hv_nmos w=6.45u l=2u ng=1 $ 1.5 times the replica diode, inside triode so the gate settles fast
xmn5 bl ncas sp1 vss sg13_hv_nmos w=120u l=1.5u ng=16 $ 1.5 um for gain at 125 C, wide for a small saturation voltage at ff_hot
xmn6 gn ncas sp2 vss sg13_hv_nmos w=120u l=1.5u ng=16 $ matched to xmn5
xcncas ncas vss cap_cmim w=26u l=26u $ 1 pF holds the cascode gate against the miller current

* bottom mirror, input through xmn5
xmn3 dp1 bl vss vss sg13_hv_nmos w=36u l=2u ng=6 $ up to 90 uA at ff_hot, wide for a small saturation voltage, 2 um for offset and noise at VCM 0.1 V, pole near 147 MHz at ff_cold
xmn4 dp2 bl vss vss sg13_hv_nmos w=36u l=2u ng=6 $ matched to xmn3

* class-ab bias stacks
xmp9 abp1 abp1 vdd vdd sg13_hv_pmos w=5u l=0.5u ng=1 $ output pmos replica, sets the quiescent current
xmp10 ib_abp ib_abp abp1 vdd sg13_hv_pmos w=12.5u l=0.5u ng=2 $ xmp8 replica at the line current
xmn9 abn1 abn1 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 $ output nmos replica, sets the quiescent current
xmn10 ib_abn ib_abn abn1 vss sg13_hv_nmos w=5u l=0.6u ng=1 $ xmn8 replica at the line current
.ends
