// ==============================================================================
// hq_cal.sv   Tail-code binary search on comparator decisions
// ==============================================================================

`timescale 1ns / 1ps

module hq_cal #(
    parameter int HOLD_CYCLES   = 10,
    parameter int SETTLE_CYCLES = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       band,
    input  logic [2:0] bank,
    input  logic       dec,
    output logic [4:0] code,
    output logic       busy,
    output logic       railed
);

    typedef enum logic [1:0] {
        HOLD,
        SEARCH,
        DONE
    } state_t;

    localparam logic [4:0] FULL_SCALE  = 5'b11111;
    localparam logic [4:0] FIRST_TRIAL = 5'b10000;

    // The start-up hold uses the first trial code, not full scale. Full scale
    // is 26 mA at tt and 34 mA at ff_hot, which drives the tanks far past the
    // swing target, while half scale starts both oscillators at every corner.
    // Ten cycles of hold and the first bit's two put the first decision
    // 12 cycles after the synchronised reset, past the 50 ns start-up limit.

    // --------------------------------------------------------------------------
    // Reset synchroniser
    // --------------------------------------------------------------------------

    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // --------------------------------------------------------------------------
    // Band and bank synchronisers
    // --------------------------------------------------------------------------

    // Bits of bank that cross on different edges can give two restarts in a
    // row, which only repeat the first trial.
    logic [3:0] setting_meta, setting_sync, setting_last;
    logic       setting_changed;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            setting_meta <= '0;
            setting_sync <= '0;
            setting_last <= '0;
        end else begin
            setting_meta <= {band, bank};
            setting_sync <= setting_meta;
            setting_last <= setting_sync;
        end
    end

    assign setting_changed = setting_sync != setting_last;

    // --------------------------------------------------------------------------
    // Decision capture
    // --------------------------------------------------------------------------

    // dec is not synchronised. The comparator runs on this clock, decides
    // early in the high phase and holds through precharge, so the falling
    // edge lands mid-window. A decision left metastable by a tiny input
    // still has half a cycle to resolve before the search uses it.
    logic dec_sample;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) dec_sample <= 1'b0;
        else          dec_sample <= dec;
    end

    // --------------------------------------------------------------------------
    // Search
    // --------------------------------------------------------------------------

    // A trial code is applied on a rising edge, the comparator evaluates
    // SETTLE_CYCLES edges later, and the next edge acts on its decision, so
    // one bit takes SETTLE_CYCLES + 1 cycles.
    state_t     state;
    logic [4:0] trial;
    logic [4:0] count;
    logic [4:0] kept;

    assign kept = dec_sample ? code & ~trial : code;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state  <= HOLD;
            count  <= '0;
            trial  <= FIRST_TRIAL;
            code   <= FIRST_TRIAL;
            busy   <= 1'b1;
            railed <= 1'b0;
        end else begin
            case (state)
                HOLD: begin
                    if (count == 5'(HOLD_CYCLES - 1)) begin
                        state <= SEARCH;
                        count <= '0;
                    end else begin
                        count <= count + 5'd1;
                    end
                end

                SEARCH: begin
                    if (setting_changed) begin
                        count <= '0;
                        trial <= FIRST_TRIAL;
                        code  <= FIRST_TRIAL;
                    end else if (count == 5'(SETTLE_CYCLES)) begin
                        count <= '0;
                        if (trial[0]) begin
                            state  <= DONE;
                            code   <= kept;
                            busy   <= 1'b0;
                            railed <= kept == '0 || kept == FULL_SCALE;
                        end else begin
                            trial <= trial >> 1;
                            code  <= kept | (trial >> 1);
                        end
                    end else begin
                        count <= count + 5'd1;
                    end
                end

                default: begin
                    // The oscillators keep running through a change of band
                    // or bank, so the search restarts at its first trial
                    // without the start-up hold. Stepping down from the last
                    // code also lets the peak detector settle faster than a
                    // drop from full scale would.
                    if (setting_changed) begin
                        state  <= SEARCH;
                        count  <= '0;
                        trial  <= FIRST_TRIAL;
                        code   <= FIRST_TRIAL;
                        busy   <= 1'b1;
                        railed <= 1'b0;
                    end
                end
            endcase
        end
    end

endmodule
