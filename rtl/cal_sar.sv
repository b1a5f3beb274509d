// Bias calibration search
`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       manual,
    input  logic       cmp,
    input  logic [4:0] code_in,
    output logic [4:0] code,
    output logic       dh,
    output logic       done,
    output logic       cal_err
);

    // Cycles of a bit: set, three settling, two for the CMP synchroniser, then the sample edge,
    // which also sets the next trial bit.
    localparam logic [2:0] LAST_PHASE = 3'd5;

    typedef enum logic [2:0] {
        START,
        SEARCH,
        FINISH,
        HOLD,
        MANUAL_CODE
    } state_t;

    state_t     state;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] cmp_sync;
    logic [1:0] manual_sync;
    logic [2:0] phase;
    logic [2:0] bit_index;

    // release reset on the clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // synchronise the comparator and the test mode
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cmp_sync    <= 2'b00;
            manual_sync <= 2'b00;
        end else begin
            cmp_sync    <= {cmp_sync[0], cmp};
            manual_sync <= {manual_sync[0], manual};
        end
    end

    // search from the MSB down, keep a bit while the replica carries less than its reference
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= START;
            code      <= 5'd0;
            dh        <= 1'b0;
            done      <= 1'b0;
            cal_err   <= 1'b0;
            phase     <= 3'd0;
            bit_index <= 3'd4;
        end else if (manual_sync[1]) begin
            // manual code with the half step, as a searched code would have
            state   <= MANUAL_CODE;
            code    <= code_in;
            dh      <= 1'b1;
            done    <= 1'b0;
            cal_err <= 1'b0;
        end else begin
            case (state)
                START, MANUAL_CODE: begin
                    code      <= 5'b10000;
                    dh        <= 1'b0;
                    done      <= 1'b0;
                    cal_err   <= 1'b0;
                    phase     <= 3'd0;
                    bit_index <= 3'd4;
                    state     <= SEARCH;
                end

                SEARCH: begin
                    if (phase != LAST_PHASE) begin
                        phase <= phase + 3'd1;
                    end else begin
                        phase <= 3'd0;
                        if (cmp_sync[1]) code[bit_index] <= 1'b0;
                        if (bit_index != 3'd0) begin
                            code[bit_index-3'd1] <= 1'b1;
                            bit_index <= bit_index - 3'd1;
                        end else begin
                            dh    <= 1'b1;
                            state <= FINISH;
                        end
                    end
                end

                FINISH: begin
                    done    <= 1'b1;
                    cal_err <= (code == 5'd0) || (code == 5'd31);
                    state   <= HOLD;
                end

                default: state <= HOLD;
            endcase
        end
    end

endmodule
