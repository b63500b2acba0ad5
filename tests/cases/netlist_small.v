/* test case: a flat netlist as Yosys writes it, with a bus, an alias and a constant */

module small(clk, rst_n, data, q, flag);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] data;
  wire [1:0] data;
  output [1:0] q;
  wire [1:0] q;
  output flag;
  wire flag;
  wire _0_;
  wire \state[0] ;
  tcell_dff _1_ (
    .CLK(clk),
    .D(data[1]),
    .Q(q[1]),
    .RESET_B(rst_n)
  );
  tcell_dff _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(\state[0] ),
    .RESET_B(rst_n)
  );
  tcell_nand2 _3_ (
    .A(data[0]),
    .B(1'h1),
    .Y(_0_)
  );
  tcell_inv _4_ (
    .A(\state[0] ),
    .Y(flag)
  );
  assign q[0] = \state[0] ;
endmodule
