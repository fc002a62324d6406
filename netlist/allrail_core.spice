* allrail core: input stage, summing chopper, summing circuit and output stage
.subckt allrail_core vdd vss inp inn out vref ib_tail ib_top ib_pcas ib_ncas ib_abp ib_abn straight straight_b crossed crossed_b
xin vdd vss inp inn vref ib_tail dn1 dn2 dp1 dp2 allrail_input
xch vdd vss dn1 dn2 dp1 dp2 sn1 cfp sp1 cfn straight straight_b crossed crossed_b allrail_chop_sum
xsum vdd vss dn1 dn2 dp1 dp2 sn1 cfp sp1 cfn gp gn ib_top ib_pcas ib_ncas ib_abp ib_abn allrail_summing
xout vdd vss gp gn out cfp cfn allrail_output

.ends
