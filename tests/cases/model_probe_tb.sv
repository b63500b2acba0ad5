`timescale 1ns/1ps

// steps the model through a fixed sequence and prints its outputs
module model_probe_tb;

  real vcore;
  logic [5:0] code;
  logic en;
  real freq_mhz, amp_mv, lo_mv;
  logic running;
  real started;

  gentle_tank_model dut (.vcore(vcore), .code(code), .en(en), .freq_mhz(freq_mhz),
                         .amp_mv(amp_mv), .lo_mv(lo_mv), .running(running));

  always @(posedge running) if (started < 0.0) started = $realtime;

  task automatic show(input string name);
    $display("probe %s freq_mhz=%.6f amp_mv=%.6f lo_mv=%.6f running=%0d started=%.1f",
             name, freq_mhz, amp_mv, lo_mv, running, started);
  endtask

  initial begin
    started = -1.0;
    vcore = 0.0;
    code = 6'd32;
    en = 1'b1;
    #10 vcore = 0.05;
    #190 show("below");
    vcore = 0.15;
    #100 show("early");
    #2700 show("settled");
    code = 6'd63;
    #10 show("code63");
    code = 6'd16;
    #10 show("code16");
    code = 6'd0;
    #10 show("code0");
    en = 1'b0;
    #10 show("disabled");
    $finish;
  end

endmodule
