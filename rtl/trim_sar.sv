// ==========================================================================
//  trim_sar.sv             Successive-approximation pedestal trim search
// ==========================================================================

`timescale 1ns / 1ps

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic       load,
    input  logic [6:0] code_in,
    output logic [6:0] code,
    output logic       cmp_en,
    output logic       strobe,
    output logic       search,
    output logic       busy,
    output logic       done,
    output logic       nulling,
    output logic       freeze
);

    localparam logic [6:0] CODE_MID    = 7'd64;
    localparam logic [2:0] SETTLE_LAST = 3'd7;

    typedef enum logic [1:0] {
        IDLE,
        NULL_PHASE,
        SETTLE,
        STROBE
    } state_t;

    state_t     state;
    logic       valid;
    logic [2:0] bit_index;
    logic [2:0] settle_count;

    // input synchronisers
    logic [2:0] start_sync;
    logic [2:0] load_sync;
    logic       start_rise;
    logic       load_rise;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= 3'b000;
            load_sync  <= 3'b000;
        end else begin
            start_sync <= {start_sync[1:0], start};
            load_sync  <= {load_sync[1:0], load};
        end
    end

    assign start_rise = start_sync[1] & ~start_sync[2];
    assign load_rise  = load_sync[1] & ~load_sync[2];

    // search sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            code         <= CODE_MID;
            bit_index    <= 3'd6;
            settle_count <= 3'd0;
            strobe       <= 1'b0;
            busy         <= 1'b0;
            done         <= 1'b0;
            valid        <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_rise) begin
                        state        <= NULL_PHASE;
                        code         <= CODE_MID;
                        bit_index    <= 3'd6;
                        settle_count <= 3'd0;
                        busy         <= 1'b1;
                        done         <= 1'b0;
                    end else if (load_rise) begin
                        code  <= code_in;
                        done  <= 1'b0;
                        valid <= 1'b1;
                    end
                end

                NULL_PHASE: begin
                    if (settle_count == SETTLE_LAST) begin
                        state        <= SETTLE;
                        settle_count <= 3'd0;
                    end else begin
                        settle_count <= settle_count + 3'd1;
                    end
                end

                SETTLE: begin
                    if (settle_count == SETTLE_LAST) begin
                        state  <= STROBE;
                        strobe <= 1'b1;
                    end else begin
                        settle_count <= settle_count + 3'd1;
                    end
                end

                STROBE: begin
                    strobe            <= 1'b0;
                    settle_count      <= 3'd0;
                    code[bit_index]   <= cmp;
                    if (bit_index == 3'd0) begin
                        state <= IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                        valid <= 1'b1;
                    end else begin
                        state               <= SETTLE;
                        bit_index           <= bit_index - 3'd1;
                        code[bit_index - 1] <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign search = busy;
    assign cmp_en = busy;

    // The null controls change on the falling edge, half a period away from
    // the rising edge at which clock_phases takes a freeze request.  The
    // main input stays on ACT until a search or a load has given a code, so
    // an untrimmed pedestal never reaches the null.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            nulling <= 1'b1;
            freeze  <= 1'b0;
        end else begin
            nulling <= (state == NULL_PHASE) || ((state == IDLE) && !valid);
            freeze  <= (state == SETTLE) || (state == STROBE);
        end
    end

endmodule
