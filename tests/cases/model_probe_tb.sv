`timescale 1ns/1ps

// steps the model through a fixed sequence and prints its outputs
module model_probe_tb;

  localparam real REFERENCE_HALF_NS = 20.833333;
  localparam int WINDOW_CYCLES = 2048;

  real vcore;
  logic [5:0] code;
  logic [8:0] fine;
  logic en;
  real freq_mhz, amp_mv, lo_mv;
  logic running;
  logic lo_div;
  real started;

  gentle_tank_model dut (.vcore(vcore), .code(code), .fine(fine), .en(en), .freq_mhz(freq_mhz),
                         .amp_mv(amp_mv), .lo_mv(lo_mv), .running(running), .lo_div(lo_div));

  always @(posedge running) if (started < 0.0) started = $realtime;

  // lo_div edges and the 24 MHz reference of the frequency lock
  logic reference = 1'b0;
  always #(REFERENCE_HALF_NS) reference = ~reference;

  int rises = 0;
  real last_rise = -1.0;
  real last_fall = -1.0;
  always @(posedge lo_div) begin
    rises++;
    last_rise = $realtime;
  end
  always @(negedge lo_div) last_fall = $realtime;

  task automatic show(input string name);
    $display("probe %s freq_mhz=%.6f amp_mv=%.6f lo_mv=%.6f running=%0d started=%.1f rises=%0d lo_div=%0d",
             name, freq_mhz, amp_mv, lo_mv, running, started, rises, lo_div);
  endtask

  // lo_div rising edges within WINDOW_CYCLES of the reference, the times of the first
  // and the last of them, and the high time that follows the first
  task automatic count_window();
    int first_count;
    real opened, first_rise, first_high;
    @(posedge reference);
    opened = $realtime;
    first_count = rises;
    @(posedge lo_div);
    first_rise = $realtime;
    @(negedge lo_div);
    first_high = $realtime - first_rise;
    repeat (WINDOW_CYCLES) @(posedge reference);
    $display("probe_div edges=%0d window_ns=%.4f first_ns=%.4f last_ns=%.4f high_ns=%.4f freq_mhz=%.9f",
             rises - first_count, $realtime - opened, first_rise, last_rise, first_high, freq_mhz);
  endtask

  initial begin
    started = -1.0;
    vcore = 0.0;
    code = 6'd32;
    fine = 9'd256;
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
    #1000 show("quiet");

    // divided clock of a settled oscillator
    code = 6'd32;
    en = 1'b1;
    #3000 show("restarted");
    count_window();

    // fine control at the drive amplitude and beyond
    fine = 9'd511;
    #200 show("fine511");
    fine = 9'd384;
    #200 show("fine384");
    fine = 9'd0;
    #200 show("fine0");

    // near the minimum supply, where the small-signal offset decides
    fine = 9'd256;
    vcore = 0.07;
    #1000 show("weak256");
    fine = 9'd511;
    #1000 show("weak511");
    $finish;
  end

endmodule
