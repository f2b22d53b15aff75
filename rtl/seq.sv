// Start-up sequencer

`timescale 1ns / 1ps

module seq (
    input  logic clk,
    input  logic rst_n,
    output logic act,
    output logic acq,
    output logic ready
);

    localparam int ACTIVE_CYCLES  = 16;
    localparam int ACQUIRE_CYCLES = 64;

    logic [1:0] sync;
    logic       released;
    logic [5:0] count;

    // Synchronise the reset release
    // The assertion stays asynchronous so that a brown-out clears the outputs with the clock stopped.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    assign released = sync[1];

    // Step through the states
    // The state is held as the three outputs themselves (000, 100, 110, 111), so they come straight from flip-flops.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            act   <= 1'b0;
            acq   <= 1'b0;
            ready <= 1'b0;
            count <= '0;
        end else if (!act) begin
            act   <= released;
            count <= '0;
        end else if (!acq) begin
            if (count == 6'(ACTIVE_CYCLES - 1)) begin
                acq   <= 1'b1;
                count <= '0;
            end else begin
                count <= count + 6'd1;
            end
        end else if (!ready) begin
            if (count == 6'(ACQUIRE_CYCLES - 1)) ready <= 1'b1;
            else                                count <= count + 6'd1;
        end
    end

endmodule
