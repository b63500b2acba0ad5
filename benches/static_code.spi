* static code and enable, 1.8 V levels through 1k
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}
ven en_src 0 {vdd}
ren en_src en_in 1k
vcode0 code_src0 0 {vdd*bit0}
vcode1 code_src1 0 {vdd*bit1}
vcode2 code_src2 0 {vdd*bit2}
vcode3 code_src3 0 {vdd*bit3}
vcode4 code_src4 0 {vdd*bit4}
vcode5 code_src5 0 {vdd*bit5}
rcode0 code_src0 code_in0 1k
rcode1 code_src1 code_in1 1k
rcode2 code_src2 code_in2 1k
rcode3 code_src3 code_in3 1k
rcode4 code_src4 code_in4 1k
rcode5 code_src5 code_in5 1k
