* allrail input stage, sizing check case

.subckt allrail_input inp inn out1 out2 tail_n tail_p fast vdd vss
xmn1 out1 inp tail_n vss sg13_hv_nmos w=95.15u l=1.5u ng=10
xmn2 out2 inn tail_n vss sg13_hv_nmos w=95.15u l=1.5u ng=10
xmp1 out1 inp tail_p vdd sg13_hv_pmos
+ w=223.92e-6 l=1e-6
+ ng=24
xmp2 out2 inn tail_p vdd sg13_hv_pmos
+ w=223.92e-6 l=1e-6
+ ng=24
XMN5 tail_n bias_n vss vss SG13_HV_NMOS W=9.23U L=2U NG=2 $ bottom mirror
xms1 bias_n fast bias_fast vss sg13_hv_nmos w = 2u l = 0.45u ; mode switch
.ends allrail_input
