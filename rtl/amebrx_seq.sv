`timescale 1ns/1ps

module amebrx_seq #(
    parameter int POWER_UP_CYCLES = 16,
    parameter int ACQUIRE_CYCLES  = 22
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       dout,
    input  logic       trim_force,
    input  logic [4:0] trim_in,
    output logic       pdn,
    output logic       pk_rst,
    output logic       acquire,
    output logic       ready,
    output logic [4:0] code,
    output logic [4:0] trim
);

    typedef enum logic [2:0] {
        OFF,
        POWER_UP,
        SEARCH,
        BOTTOM,
        ACQUIRE,
        READY
    } state_t;

    state_t     state;
    logic       en_meta, en_sync;
    logic       dout_meta, dout_sync;
    logic [4:0] wait_count;
    logic [2:0] bit_index;
    logic [1:0] step_count;
    logic [4:0] kept;

    // two-flop synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta   <= 1'b0;
            en_sync   <= 1'b0;
            dout_meta <= 1'b0;
            dout_sync <= 1'b0;
        end else begin
            en_meta   <= en;
            en_sync   <= en_meta;
            dout_meta <= dout;
            dout_sync <= dout_meta;
        end
    end

    // the bit under test stays set while the dark input still reads light
    assign kept = dout_sync ? code : (code & ~(5'b00001 << bit_index));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= OFF;
            wait_count <= '0;
            bit_index  <= '0;
            step_count <= '0;
            code       <= '0;
        end else if (!en_sync) begin
            state      <= OFF;
            wait_count <= '0;
            bit_index  <= '0;
            step_count <= '0;
            code       <= '0;
        end else begin
            case (state)
                OFF: begin
                    state      <= POWER_UP;
                    wait_count <= 5'(POWER_UP_CYCLES - 1);
                    code       <= 5'b10000;
                end

                POWER_UP: begin
                    if (wait_count != 0) begin
                        wait_count <= wait_count - 1'b1;
                    end else if (trim_force) begin
                        state      <= ACQUIRE;
                        wait_count <= 5'(ACQUIRE_CYCLES - 1);
                        code       <= trim_in;
                    end else begin
                        state      <= SEARCH;
                        bit_index  <= 3'd4;
                        step_count <= 2'd2;
                    end
                end

                // each step settles for one cycle and waits two for the synchroniser
                SEARCH: begin
                    if (step_count != 0) begin
                        step_count <= step_count - 1'b1;
                    end else if (bit_index != 0) begin
                        bit_index  <= bit_index - 1'b1;
                        step_count <= 2'd2;
                        code       <= kept | (5'b00001 << (bit_index - 1'b1));
                    end else if (kept == 5'd0) begin
                        // code 1 read dark and the search never tries code 0, so one more
                        // step tells an offset at the bottom of the range from one below it
                        state      <= BOTTOM;
                        step_count <= 2'd2;
                        code       <= 5'd0;
                    end else begin
                        // one code past the last one that still read light, so that the
                        // residual lies on the dark side and does not add to the signal mean
                        state      <= ACQUIRE;
                        wait_count <= 5'(ACQUIRE_CYCLES - 1);
                        code       <= (kept == 5'd31) ? 5'd31 : kept + 1'b1;
                    end
                end

                // code 0 reads light: end on 1; dark: end on 0, a search out of range
                BOTTOM: begin
                    if (step_count != 0) begin
                        step_count <= step_count - 1'b1;
                    end else begin
                        state      <= ACQUIRE;
                        wait_count <= 5'(ACQUIRE_CYCLES - 1);
                        code       <= dout_sync ? 5'd1 : 5'd0;
                    end
                end

                ACQUIRE: begin
                    if (wait_count != 0) begin
                        wait_count <= wait_count - 1'b1;
                    end else begin
                        state <= READY;
                    end
                end

                default: state <= READY;
            endcase
        end
    end

    // registered outputs, so that no state decode glitch reaches the analog blocks
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pdn     <= 1'b1;
            pk_rst  <= 1'b1;
            acquire <= 1'b0;
            ready   <= 1'b0;
        end else begin
            pdn     <= (state == OFF) || !en_sync;
            pk_rst  <= !(state == ACQUIRE || state == READY) || !en_sync;
            acquire <= (state == ACQUIRE || state == READY) && en_sync;
            ready   <= (state == READY) && en_sync;
        end
    end

    assign trim = code;

endmodule
