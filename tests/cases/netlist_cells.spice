* test case: three cells with the kit's pin names in orders of their own
.subckt tcell_inv A VGND VNB VPB VPWR Y
.ends
.subckt tcell_dff CLK D RESET_B VGND VNB
+ VPB VPWR Q
.ends
.subckt tcell_nand2 B A VPWR VGND VPB VNB Y
.ends
