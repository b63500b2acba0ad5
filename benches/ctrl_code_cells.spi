* code and enable from tank_ctrl as kit-cell transistors, clocked at 24 MHz, for comparison runs only
.include build/logic/tank_ctrl.spice
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}

* clock, first rising edge at 20.5 ns, through a kit buffer
vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n 19.833n 41.667n)
rclk clk_src clk_in 1k
xclk clk_in vss vss vlogic vlogic clk sky130_fd_sc_hd__clkbuf_2

* reset released at 5 ns, code loaded at the first edge, enable seen at the second
* (62.2 ns), so en rises there and the kick follows it
vrst rst_src 0 pwl(0 0 5n 0 6n {vdd})
rrst rst_src rst_n 1k
vload load_src 0 pwl(0 0 5n 0 6n {vdd} 40n {vdd} 41n 0)
rload load_src code_load 1k
venable enable_src 0 pwl(0 0 40n 0 41n {vdd})
renable enable_src enable 1k

* code bits from the deck's code
vcode0 code_src0 0 {vdd*bit0}
vcode1 code_src1 0 {vdd*bit1}
vcode2 code_src2 0 {vdd*bit2}
vcode3 code_src3 0 {vdd*bit3}
vcode4 code_src4 0 {vdd*bit4}
vcode5 code_src5 0 {vdd*bit5}
rcode0 code_src0 load_code0 1k
rcode1 code_src1 load_code1 1k
rcode2 code_src2 load_code2 1k
rcode3 code_src3 load_code3 1k
rcode4 code_src4 load_code4 1k
rcode5 code_src5 load_code5 1k

* tank_ctrl on the logic rail, driving the kit buffers of common.spi
xctrl clk rst_n enable load_code0 load_code1 load_code2 load_code3 load_code4 load_code5 code_load
+ code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 en_in ready vlogic vss tank_ctrl

* fine control held at mid-range
.include benches/fine_mid.spi
