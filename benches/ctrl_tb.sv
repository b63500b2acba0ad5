`timescale 1ns / 1ps

module ctrl_tb;

    localparam realtime HALF_PERIOD = 20.833;
    localparam int READY_CYCLES = 48;
    localparam logic [5:0] RESET_CODE = 6'd32;
    localparam realtime SETTLE = 0.1;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       enable = 1'b0;
    logic [5:0] code_in = 6'd0;
    logic       code_load = 1'b0;
    logic [5:0] code;
    logic       en;
    logic       ready;

    int failures = 0;
    int checks = 0;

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

    // oscillator model on a 150 mV core rail
    real  vcore = 0.15;
    real  freq_mhz;
    real  amp_mv;
    real  lo_mv;
    logic running;
    logic lo_div;

    // fine control held at mid-range
    gentle_tank_model model (
        .vcore(vcore),
        .code(code),
        .fine(9'd256),
        .en(en),
        .freq_mhz(freq_mhz),
        .amp_mv(amp_mv),
        .lo_mv(lo_mv),
        .running(running),
        .lo_div(lo_div)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // reference: en one edge after enable is seen, ready READY_CYCLES edges after en
    logic [5:0] ref_code = RESET_CODE;
    logic       ref_en_q = 1'b0;
    int         ref_cycles = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_code   <= RESET_CODE;
            ref_en_q   <= 1'b0;
            ref_cycles <= 0;
        end else begin
            if (code_load) ref_code <= code_in;
            ref_en_q <= enable;
            if (enable && ref_en_q) ref_cycles <= ref_cycles + 1;
            else ref_cycles <= 0;
        end
    end

    task automatic expect_bit(input logic actual, input logic expected, input string what);
        checks++;
        if (actual !== expected) begin
            failures++;
            $display("FAIL %0t: %s is %b, expected %b", $time, what, actual, expected);
        end
    endtask

    task automatic expect_code(input logic [5:0] expected, input string what);
        checks++;
        if (code !== expected) begin
            failures++;
            $display("FAIL %0t: code is %0d, expected %0d (%s)", $time, code, expected, what);
        end
    endtask

    task automatic expect_true(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %0t: %s", $time, what);
        end
    endtask

    function automatic logic ref_ready();
        return ref_en_q && enable && rst_n && ref_cycles >= READY_CYCLES;
    endfunction

    task automatic compare(input string where);
        expect_code(ref_code, where);
        expect_bit(en, ref_en_q & enable & rst_n, {"en at ", where});
        expect_bit(ready, ref_ready(), {"ready at ", where});
        if (en !== 1'b1) begin
            expect_bit(running, 1'b0, {"model running without en at ", where});
            expect_bit(lo_div, 1'b0, {"lo_div without en at ", where});
        end
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // model settled when ready rises: frequency within 0.1 %, amplitude within 10 %
    real freq_at_ready;
    real amp_at_ready;

    task automatic model_at_ready(input string what);
        expect_bit(running, 1'b1, {"model running when ready rises, ", what});
        freq_at_ready = freq_mhz;
        amp_at_ready = amp_mv;
    endtask

    task automatic model_settled(input string what);
        repeat (100) after_edge();
        expect_bit(running, 1'b1, {"model running, ", what});
        expect_true(freq_mhz > 0.0 && amp_mv > 0.0, {"model frequency and amplitude, ", what});
        checks++;
        if (!(freq_mhz > 0.0) || magnitude(freq_at_ready - freq_mhz) > 1.0e-3 * freq_mhz) begin
            failures++;
            $display("FAIL %0t: model at %.4f MHz when ready rose, %.4f MHz later (%s)",
                     $time, freq_at_ready, freq_mhz, what);
        end
        checks++;
        if (!(amp_mv > 0.0) || magnitude(amp_at_ready - amp_mv) > 0.1 * amp_mv) begin
            failures++;
            $display("FAIL %0t: model at %.2f mV when ready rose, %.2f mV later (%s)",
                     $time, amp_at_ready, amp_mv, what);
        end
    endtask

    // every output against the reference in the middle of each cycle
    always @(negedge clk) compare("falling edge");

    // the code moves on a clock edge or the reset, all six bits together
    realtime last_edge = 0.0;
    realtime last_reset = 0.0;
    always @(posedge clk) last_edge = $realtime;
    always @(negedge rst_n) last_reset = $realtime;
    always @(code) begin
        if ($realtime > 0.0) begin
            expect_true($realtime == last_edge || $realtime == last_reset,
                        "code moved away from a clock edge");
        end
    end

    task automatic after_edge();
        @(posedge clk);
        #(SETTLE);
    endtask

    task automatic mid_cycle();
        @(negedge clk);
        #(SETTLE);
    endtask

    task automatic load_code(input logic [5:0] value);
        mid_cycle();
        code_in = value;
        code_load = 1'b1;
        after_edge();
        expect_code(value, "after its load edge");
        mid_cycle();
        code_load = 1'b0;
        code_in = ~value;
    endtask

    // edges from en rising to ready rising, with en and ready checked at each
    task automatic count_to_ready(output int edges);
        edges = 0;
        while (ready !== 1'b1 && edges < 2 * READY_CYCLES) begin
            after_edge();
            edges++;
            expect_bit(en, 1'b1, "en while waiting for ready");
        end
    endtask

    // enable raised mid-cycle: en on the next edge, ready exactly READY_CYCLES later
    task automatic raise_enable(input string what);
        int edges;
        mid_cycle();
        enable = 1'b1;
        #(SETTLE);
        expect_bit(en, 1'b0, {"en before the edge, ", what});
        after_edge();
        expect_bit(en, 1'b1, {"en one edge after enable, ", what});
        expect_bit(ready, 1'b0, {"ready with en, ", what});
        count_to_ready(edges);
        checks++;
        if (edges != READY_CYCLES) begin
            failures++;
            $display("FAIL %0t: ready %0d edges after en, expected %0d (%s)",
                     $time, edges, READY_CYCLES, what);
        end
        model_at_ready(what);
    endtask

    // enable dropped between edges: en and ready fall at once, the code stays
    task automatic drop_enable(input string what);
        logic [5:0] held;
        held = code;
        #(7.0);
        enable = 1'b0;
        #(SETTLE);
        expect_bit(en, 1'b0, {"en right after enable fell, ", what});
        expect_bit(ready, 1'b0, {"ready right after enable fell, ", what});
        #(5.0);
        expect_bit(running, 1'b0, {"model stopped 5 ns after enable fell, ", what});
        expect_true(freq_mhz == 0.0, {"model frequency 5 ns after enable fell, ", what});
        repeat (5) after_edge();
        expect_code(held, {"kept with enable low, ", what});
        expect_bit(en, 1'b0, {"en with enable low, ", what});
        expect_true(amp_mv < 1.0, {"model amplitude decayed, ", what});
    endtask

    // pseudo-random inputs from a fixed seed, the same in every simulator
    logic [15:0] lfsr = 16'hace1;
    function automatic logic [15:0] next_lfsr(input logic [15:0] state);
        return {state[14:0], state[15] ^ state[13] ^ state[12] ^ state[10]};
    endfunction

    initial begin
        int edges;
        real freq_before, freq_high_code, freq_low_code;

        // reset, asserted with the clock low
        #(1.0);
        rst_n = 1'b0;
        #(4.0);
        compare("reset before any edge");
        repeat (3) after_edge();
        compare("reset after three edges");
        expect_code(RESET_CODE, "reset value");
        mid_cycle();
        rst_n = 1'b1;
        repeat (3) after_edge();
        expect_code(RESET_CODE, "reset value after release");
        expect_bit(en, 1'b0, "en after release");
        expect_bit(ready, 1'b0, "ready after release");

        // code loads with enable low
        load_code(6'd5);
        load_code(6'd58);
        repeat (4) after_edge();
        expect_code(6'd58, "held without code_load");
        expect_bit(en, 1'b0, "en with enable low");

        // enable
        expect_bit(running, 1'b0, "model idle before enable");
        raise_enable("first enable");
        model_settled("first enable");
        expect_bit(ready, 1'b1, "ready held");

        // code loads while running, the model following each (code 63 is the lowest frequency)
        freq_before = freq_mhz;
        load_code(6'd63);
        freq_high_code = freq_mhz;
        expect_bit(en, 1'b1, "en across a code load");
        expect_bit(ready, 1'b1, "ready across a code load");
        load_code(6'd0);
        freq_low_code = freq_mhz;
        expect_true(freq_high_code < freq_before && freq_before < freq_low_code,
                    "model frequency falls from code 0 through 58 to 63");
        load_code(6'd21);
        expect_bit(ready, 1'b1, "ready after three code loads");
        expect_bit(running, 1'b1, "model running after three code loads");

        // enable dropped and raised again
        mid_cycle();
        drop_enable("after ready");
        raise_enable("second enable");
        model_settled("second enable");

        // enable dropped before ready, the timer starts again
        mid_cycle();
        drop_enable("second run");
        mid_cycle();
        enable = 1'b1;
        after_edge();
        expect_bit(en, 1'b1, "en of a short run");
        repeat (20) after_edge();
        expect_bit(ready, 1'b0, "ready 20 edges after en");
        mid_cycle();
        drop_enable("before ready");
        raise_enable("enable after a short run");

        // enable dropped in the second half of a cycle
        @(posedge clk);
        #(HALF_PERIOD + 3.0);
        enable = 1'b0;
        #(SETTLE);
        expect_bit(en, 1'b0, "en after a late drop");
        expect_bit(ready, 1'b0, "ready after a late drop");
        repeat (3) after_edge();

        // code_load and enable in the same cycle: en rises with the new code in place
        mid_cycle();
        code_in = 6'd42;
        code_load = 1'b1;
        enable = 1'b1;
        #(SETTLE);
        expect_bit(en, 1'b0, "en before the joint edge");
        expect_code(6'd21, "before the joint edge");
        after_edge();
        expect_bit(en, 1'b1, "en after the joint edge");
        expect_code(6'd42, "with en after the joint edge");
        mid_cycle();
        code_load = 1'b0;
        count_to_ready(edges);
        checks++;
        if (edges != READY_CYCLES) begin
            failures++;
            $display("FAIL %0t: ready %0d edges after the joint edge, expected %0d",
                     $time, edges, READY_CYCLES);
        end

        // reset while running: every output at its reset value before the next edge
        mid_cycle();
        rst_n = 1'b0;
        #(SETTLE);
        expect_bit(en, 1'b0, "en in reset while enable is high");
        expect_bit(ready, 1'b0, "ready in reset while enable is high");
        expect_code(RESET_CODE, "in reset while running");
        repeat (3) after_edge();
        expect_bit(en, 1'b0, "en held in reset");
        mid_cycle();
        rst_n = 1'b1;
        after_edge();
        expect_bit(en, 1'b1, "en one edge after the reset is released");
        count_to_ready(edges);
        checks++;
        if (edges != READY_CYCLES) begin
            failures++;
            $display("FAIL %0t: ready %0d edges after en out of reset, expected %0d",
                     $time, edges, READY_CYCLES);
        end

        // random enables and loads against the reference
        for (int cycle = 0; cycle < 3000; cycle++) begin
            mid_cycle();
            lfsr = next_lfsr(lfsr);
            code_in = lfsr[5:0];
            code_load = lfsr[7:6] == 2'b11;
            if (lfsr[15:8] < 8'd3) enable = ~enable;
            else if (lfsr[15:8] == 8'd3) enable = 1'b1;
        end

        mid_cycle();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(1_000_000.0);
        $display("bench did not finish");
        $fatal(1);
    end

endmodule
