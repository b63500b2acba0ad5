`timescale 1ns / 1ps

module ctrl_reset_tb;

    localparam realtime HALF_PERIOD = 20.833;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       enable = 1'b0;
    logic [5:0] code_in = 6'd0;
    logic       code_load = 1'b0;
    logic [5:0] code;
    logic       en;
    logic       ready;

    int unknown = 0;
    int samples = 0;

    tank_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .enable(enable),
        .code_in(code_in),
        .code_load(code_load),
        .code(code),
        .en(en),
        .ready(ready)
    );

    // clock starts after the reset is asserted
    initial begin
        #(10.0);
        forever #(HALF_PERIOD) clk = ~clk;
    end

    task automatic sample(input string where);
        logic [7:0] outputs;
        outputs = {code, en, ready};
        samples++;
        for (int i = 0; i < 8; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
        end
        $display("%s: code=%b en=%b ready=%b", where, code, en, ready);
    endtask

    initial begin
        #(1.0);
        rst_n = 1'b0;
        #(1.0);
        sample("reset asserted, no clock edge yet");

        repeat (2) @(posedge clk);
        #(1.0);
        sample("reset, two edges");

        @(negedge clk);
        rst_n = 1'b1;
        #(1.0);
        sample("reset released");

        @(posedge clk);
        #(1.0);
        sample("one edge after release");
        repeat (4) @(posedge clk);
        #(1.0);
        sample("five edges after release");
        repeat (60) @(posedge clk);
        #(1.0);
        sample("65 edges after release");

        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
