* core with its header, tank, bias and buffer, each block fed through a 0 V sense source
* set rail and code before this file, and drive fine_in0..fine_in8; the drains are outp and outn
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}

xheader vcore ct en vss core_header
xtank tankp tankn ct tank
xcore corep coren vrep vg vx code0 code1 code2 code3 code4 code5 vss xco_core
xbuffer bufp bufn lo_p lo_n vcm tailp tailn vdd vss lo_buffer
xbias iref en vrep vcm tailp tailn ifine vdd vss lo_bias

* the varactors are drawn in the core, on its side of the sense sources, so the fitted
* pair capacitance includes them
xfine vg vx ifine fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 vdd vss fine_tune

* sense sources, positive current into each block
vsense_tp outp tankp 0
vsense_tn outn tankn 0
vsense_cp outp corep 0
vsense_cn outn coren 0
vsense_bp outp bufp 0
vsense_bn outn bufn 0

* supplies, reference and mixer load as in the whole circuit
rsrc src vcore 10
vvdd vdd 0 {vdd}
vvss vss 0 0
iiref vdd iref 10u
cmix_p lo_p vss 100f
cmix_n lo_n vss 100f
cwire_lop lo_p vss 10f
cwire_lon lo_n vss 10f

* code and enable through kit buffers from 1.8 V levels behind 1k
vlogic vlogic 0 {vdd}
xdrv_en en_in vss vss vlogic vlogic en sky130_fd_sc_hd__buf_2
xdrv0 code_in0 vss vss vlogic vlogic code0 sky130_fd_sc_hd__buf_2
xdrv1 code_in1 vss vss vlogic vlogic code1 sky130_fd_sc_hd__buf_2
xdrv2 code_in2 vss vss vlogic vlogic code2 sky130_fd_sc_hd__buf_2
xdrv3 code_in3 vss vss vlogic vlogic code3 sky130_fd_sc_hd__buf_2
xdrv4 code_in4 vss vss vlogic vlogic code4 sky130_fd_sc_hd__buf_2
xdrv5 code_in5 vss vss vlogic vlogic code5 sky130_fd_sc_hd__buf_2
xdrvf0 fine_in0 vss vss vlogic vlogic fine0 sky130_fd_sc_hd__buf_2
xdrvf1 fine_in1 vss vss vlogic vlogic fine1 sky130_fd_sc_hd__buf_2
xdrvf2 fine_in2 vss vss vlogic vlogic fine2 sky130_fd_sc_hd__buf_2
xdrvf3 fine_in3 vss vss vlogic vlogic fine3 sky130_fd_sc_hd__buf_2
xdrvf4 fine_in4 vss vss vlogic vlogic fine4 sky130_fd_sc_hd__buf_2
xdrvf5 fine_in5 vss vss vlogic vlogic fine5 sky130_fd_sc_hd__buf_2
xdrvf6 fine_in6 vss vss vlogic vlogic fine6 sky130_fd_sc_hd__buf_2
xdrvf7 fine_in7 vss vss vlogic vlogic fine7 sky130_fd_sc_hd__buf_2
xdrvf8 fine_in8 vss vss vlogic vlogic fine8 sky130_fd_sc_hd__buf_2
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
