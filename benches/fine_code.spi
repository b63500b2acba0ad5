* static fine code from the deck's {fine}, 1.8 V levels through 1k
.param fbit0={floor(fine/1)-2*floor(fine/2)} fbit1={floor(fine/2)-2*floor(fine/4)}
.param fbit2={floor(fine/4)-2*floor(fine/8)} fbit3={floor(fine/8)-2*floor(fine/16)}
.param fbit4={floor(fine/16)-2*floor(fine/32)} fbit5={floor(fine/32)-2*floor(fine/64)}
.param fbit6={floor(fine/64)-2*floor(fine/128)} fbit7={floor(fine/128)-2*floor(fine/256)}
.param fbit8={floor(fine/256)-2*floor(fine/512)}
vfine0 fine_src0 0 {vdd*fbit0}
vfine1 fine_src1 0 {vdd*fbit1}
vfine2 fine_src2 0 {vdd*fbit2}
vfine3 fine_src3 0 {vdd*fbit3}
vfine4 fine_src4 0 {vdd*fbit4}
vfine5 fine_src5 0 {vdd*fbit5}
vfine6 fine_src6 0 {vdd*fbit6}
vfine7 fine_src7 0 {vdd*fbit7}
vfine8 fine_src8 0 {vdd*fbit8}
rfine0 fine_src0 fine_in0 1k
rfine1 fine_src1 fine_in1 1k
rfine2 fine_src2 fine_in2 1k
rfine3 fine_src3 fine_in3 1k
rfine4 fine_src4 fine_in4 1k
rfine5 fine_src5 fine_in5 1k
rfine6 fine_src6 fine_in6 1k
rfine7 fine_src7 fine_in7 1k
rfine8 fine_src8 fine_in8 1k
