* schematic of the two-device cell in fingers.spice, one block below the top
.subckt pair a b g vss
xh a b g vss half
.ends

.subckt half one two gate ground
xm1 one gate ground ground sg13_hv_nmos w=16u l=1u ng=2 $ two fingers in the layout
xm2 two gate ground ground sg13_hv_nmos w=4u l=2u ng=1
.ends
