* parser case for the sizing check
.param wn=4u

xtop1 d g s b sg13_hv_nmos w=12u l=0.5U ng=2

.subckt cell a b c vdd vss
* comment line inside the block
xm1 a b c vss sg13_hv_nmos
+ w=1.5e-6
* comment between continuation lines
+ l = 1500n ng=3 $ trailing comment
XM2 a b vdd vdd SG13_HV_PMOS W=12um L=2.0u; trailing comment
xm3 a b c vss sg13_hv_nmos w={wn} l=1u
xm4 a b c vss sg13_hv_nmos w=4u l=1u m=2
.ends cell

.subckt other a b vss
xm1 a b vss vss sg13_hv_nmos w=2u l=1u
xsolo a b vss vss sg13_hv_nmos w=0.0032m l=1mil
.ends other

.control
xm9 this is not an instance
.endc
