`timescale 1ns/1ps

// settled frequency of the model at codes 0, 32 and 63 after a rail step with the fine
// control at mid-range, then every fine code in turn
module gentle_tank_model_tb;

  parameter real VCORE = 0.15;
  parameter real SETTLE_NS = 4000.0;
  parameter real DWELL_NS = 30.0;

  real vcore;
  logic en;
  logic [8:0] fine;
  real freq0, freq32, freq63;
  real amp0, amp32, amp63;
  real lo0, lo32, lo63;
  logic running0, running32, running63;
  real start0, start32, start63;

  gentle_tank_model model0 (.vcore(vcore), .code(6'd0), .fine(fine), .en(en), .freq_mhz(freq0),
                            .amp_mv(amp0), .lo_mv(lo0), .running(running0), .lo_div());
  gentle_tank_model model32 (.vcore(vcore), .code(6'd32), .fine(fine), .en(en), .freq_mhz(freq32),
                             .amp_mv(amp32), .lo_mv(lo32), .running(running32), .lo_div());
  gentle_tank_model model63 (.vcore(vcore), .code(6'd63), .fine(fine), .en(en), .freq_mhz(freq63),
                             .amp_mv(amp63), .lo_mv(lo63), .running(running63), .lo_div());

  always @(posedge running0) if (start0 < 0.0) start0 = $realtime;
  always @(posedge running32) if (start32 < 0.0) start32 = $realtime;
  always @(posedge running63) if (start63 < 0.0) start63 = $realtime;

  task automatic report(input int code, input real freq, input real amp, input real lo,
                        input logic running, input real start);
    $display("model code=%0d freq_mhz=%.6f amp_mv=%.4f lo_mv=%.4f running=%0d startup_ns=%.1f",
             code, freq, amp, lo, running, start);
  endtask

  // rail from 0 to VCORE between 5 and 15 ns, as in the transistor benches
  initial begin
    vcore = 0.0;
    en = 1'b1;
    fine = 9'd256;
    start0 = -1.0;
    start32 = -1.0;
    start63 = -1.0;
    #5;
    for (int step = 1; step <= 10; step++) begin
      #1 vcore = VCORE * step / 10.0;
    end
    #(SETTLE_NS);
    report(0, freq0, amp0, lo0, running0, start0);
    report(32, freq32, amp32, lo32, running32, start32);
    report(63, freq63, amp63, lo63, running63, start63);

    // fine sweep
    for (int value = 0; value < 512; value++) begin
      fine = value[8:0];
      #(DWELL_NS);
      $display("model_fine code=0 fine=%0d freq_mhz=%.9f", value, freq0);
      $display("model_fine code=32 fine=%0d freq_mhz=%.9f", value, freq32);
      $display("model_fine code=63 fine=%0d freq_mhz=%.9f", value, freq63);
    end
    $finish;
  end

endmodule
