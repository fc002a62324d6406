* allrail core: input stage, summing circuit and output stage
.subckt allrail_core vdd vss inp inn out vref ib_tail ib_top ib_pcas ib_ncas ib_abp ib_abn
xin vdd vss inp inn vref ib_tail dn1 cfp dp1 cfn allrail_input
xsum vdd vss dn1 cfp dp1 cfn gp gn ib_top ib_pcas ib_ncas ib_abp ib_abn allrail_summing
xout vdd vss gp gn out cfp cfn allrail_output

.ends
