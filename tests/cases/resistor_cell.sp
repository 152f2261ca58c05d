* A stand-in cell for the search tests, which never simulate it
.subckt stand_in CLK D RESET_B VGND VNB VPB VPWR Q
r1 D Q 1k
.ends
