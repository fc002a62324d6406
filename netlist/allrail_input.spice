* allrail input stage: complementary pairs with constant-gm tail steering
.subckt allrail_input vdd vss inp inn vref ib_tail dn1 dn2 dp1 dp2

* pmos tail, 1:4 from the tail line
xmptd ib_tail ib_tail vdd vdd sg13_hv_pmos w=8u l=2u ng=1 $ line diode, long for tail output resistance
xmpt ps ib_tail vdd vdd sg13_hv_pmos w=38u l=2u ng=4 $ 36 uA tail, vsd,sat near 0.2 V sets the top of the pmos range

* pmos pair, wells at vdd
* the well stays at vdd so that the body effect lifts vsg near the bottom rail and leaves the
* summing node cfn room below the pair's source
xmp1 dp1 inn ps vdd sg13_hv_pmos w=240u l=0.8u ng=30 $ 18 uA at gm/id 18.5, 0.8 um for a smaller takeover bulge and gate load, 192 um2 for offset
xmp2 dp2 inp ps vdd sg13_hv_pmos w=240u l=0.8u ng=30 $ matched to xmp1

* comparison transistor
xmpc nc vref ps vdd sg13_hv_pmos w=240u l=0.8u ng=30 $ one pair device wide, so half the tail moves at vcm near vref

* nmos tail mirror
xmncd nc nc vss vss sg13_hv_nmos w=32u l=8u ng=4 $ takes the steered current, 8 um so the ratio holds within 1.5% as ns moves over 1 V
xmnt ns nc vss vss sg13_hv_nmos w=25.2u l=8u ng=4 $ 0.79 ratio equalises the unity-gain frequency at the two ends of the range

* nmos pair
xmn1 dn1 inn ns vss sg13_hv_nmos w=204u l=1.5u ng=24 $ 14 uA near weak inversion, 300 um2 for offset
xmn2 dn2 inp ns vss sg13_hv_nmos w=204u l=1.5u ng=24 $ matched to xmn1
.ends
