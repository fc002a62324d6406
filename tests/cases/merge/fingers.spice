* two-device cell in the form Magic writes, fingers of one device in both orientations and one dummy
.subckt pair a b g vss
X0 a g vss vss sg13_hv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=1u pre_layout=0
X1 vss g a vss sg13_hv_nmos ad=1p pd=5u as=2p ps=9u w=8u l=1u pre_layout=0
X2 b g vss vss sg13_hv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X3 vss vss vss vss sg13_hv_nmos ad=1.52p pd=8.38u as=0.17n ps=0.98m w=8u l=1u pre_layout=0
X4 a b cap_cmim l=10u w=10u
Cw0 a b 1.5e-15
.ends pair
