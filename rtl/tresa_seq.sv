// ---------------------------------------------------------------------------
// tresa_seq.sv          Pass sequencer of the integrating bias DAC
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tresa_seq #(
    parameter int CHANNELS   = 8,
    parameter int CODE_BITS  = 12,
    parameter int COARSE_LSB = 64
) (
    input  logic                                 clk,
    input  logic                                 rst_n,
    input  logic                                 mode,
    input  logic [CHANNELS-1:0]                  en,
    input  logic [CHANNELS-1:0][CODE_BITS-1:0]   code,
    output logic                                 fine,
    output logic                                 coarse,
    output logic                                 rst,
    output logic [CHANNELS-1:0]                  sel,
    output logic                                 done
);

    typedef enum logic [2:0] {
        ENDED,
        RESET,
        RUN,
        DWELL_FIRST,
        DWELL_SECOND,
        GAP
    } state_t;

    localparam int INDEX_BITS = $clog2(CHANNELS);

    state_t                               state;
    logic [CODE_BITS-1:0]                 count;
    logic [CHANNELS-1:0]                  held;
    logic [INDEX_BITS-1:0]                channel;
    logic                                 mode_pass;
    logic [CHANNELS-1:0]                  en_pass;
    logic [CHANNELS-1:0][CODE_BITS-1:0]   code_pass;

    // Next unheld channel
    logic [CHANNELS-1:0]  pending;
    logic                 hit;
    logic [INDEX_BITS-1:0] hit_channel;
    logic                 any_pending;
    logic [CODE_BITS-1:0] target;
    logic                 take_coarse;
    logic                 last_dwell;

    always_comb begin
        pending     = en_pass & ~held;
        hit         = 1'b0;
        hit_channel = '0;
        any_pending = |pending;
        target      = '1;
        for (int i = CHANNELS - 1; i >= 0; i--) begin
            if (pending[i] && code_pass[i] == count) begin
                hit         = 1'b1;
                hit_channel = INDEX_BITS'(i);
            end
            if (pending[i] && code_pass[i] < target)
                target = code_pass[i];
        end
        // The count only moves towards a pending code, so it never passes one
        // and never passes 4095.
        take_coarse = !mode_pass && (target - count >= CODE_BITS'(COARSE_LSB));
        last_dwell  = (pending & ~(CHANNELS'(1) << channel)) == '0;
    end

    // Reset release
    // RST_N is asynchronous, so its release could fall inside a clock edge's
    // recovery window and let some registers start a pass while others stay
    // cleared. It is asserted at once but released through one register. One
    // stage is enough at 1 MHz, where it has a whole period to settle.
    logic rst_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync_n <= 1'b0;
        else        rst_sync_n <= 1'b1;
    end

    // State and outputs
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state     <= ENDED;
            count     <= '0;
            held      <= '0;
            channel   <= '0;
            mode_pass <= 1'b0;
            en_pass   <= '0;
            code_pass <= '0;
            fine      <= 1'b0;
            coarse    <= 1'b0;
            rst       <= 1'b0;
            sel       <= '0;
            done      <= 1'b0;
        end else begin
            fine   <= 1'b0;
            coarse <= 1'b0;
            rst    <= 1'b0;
            done   <= 1'b0;

            case (state)
                ENDED: begin
                    // Pins are read here only, so a change during a pass waits for the next one
                    mode_pass <= mode;
                    en_pass   <= en;
                    code_pass <= code;
                    count     <= '0;
                    held      <= '0;
                    rst       <= 1'b1;
                    state     <= RESET;
                end

                DWELL_FIRST: begin
                    state <= DWELL_SECOND;
                end

                DWELL_SECOND: begin
                    // One idle period follows every dwell, so a gate is open again
                    // before the next step or reset can move RAMP
                    sel           <= '0;
                    held[channel] <= 1'b1;
                    if (last_dwell) begin
                        done  <= 1'b1;
                        state <= ENDED;
                    end else begin
                        state <= GAP;
                    end
                end

                default: begin
                    if (hit) begin
                        channel          <= hit_channel;
                        sel[hit_channel] <= 1'b1;
                        state            <= DWELL_FIRST;
                    end else if (any_pending) begin
                        if (take_coarse) begin
                            coarse <= 1'b1;
                            count  <= count + CODE_BITS'(COARSE_LSB);
                        end else begin
                            fine  <= 1'b1;
                            count <= count + 1'b1;
                        end
                        state <= RUN;
                    end else begin
                        done  <= 1'b1;
                        state <= ENDED;
                    end
                end
            endcase
        end
    end

endmodule
