`timescale 1ns / 1ps

module tank_ctrl #(
    parameter logic [5:0] RESET_CODE = 6'd32,
    parameter int READY_CYCLES = 48
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [5:0] code_in,
    input  logic       code_load,
    output logic [5:0] code,
    output logic       en,
    output logic       ready
);

    localparam int COUNT_BITS = 6;
    localparam logic [COUNT_BITS-1:0] LAST_COUNT = COUNT_BITS'(READY_CYCLES - 1);

    logic                  en_q;
    logic                  ready_q;
    logic [COUNT_BITS-1:0] count;

    // code register, kept while enable is low
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= RESET_CODE;
        end else if (code_load) begin
            code <= code_in;
        end
    end

    // enable sequence and ready timer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_q    <= 1'b0;
            ready_q <= 1'b0;
            count   <= '0;
        end else if (!enable) begin
            en_q    <= 1'b0;
            ready_q <= 1'b0;
            count   <= '0;
        end else begin
            en_q <= 1'b1;
            if (en_q && !ready_q) begin
                count <= count + 1'b1;
                if (count == LAST_COUNT) begin
                    ready_q <= 1'b1;
                end
            end
        end
    end

    // enable low drops both outputs before the next edge
    assign en    = en_q & enable;
    assign ready = ready_q & enable;

endmodule
