// Bias calibration search
`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       manual,
    input  logic       cmp,
    input  logic [4:0] code_in,
    input  logic       en,
    input  logic       mode,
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
    logic [1:0] mode_sync;
    logic [1:0] en_sync;
    logic       en_reset_n;
    logic       awake;
    logic       mode_now;
    logic [4:0] held [2];
    logic [1:0] held_valid;
    logic [2:0] phase;
    logic [2:0] bit_index;

    // release reset on the clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // EN clears its synchroniser at once, so a sleep is seen even when the clock stops as EN falls.
    // It is released on the same edges as the reset, and MODE is taken during the release, so the
    // first search starts on the third edge in either mode.
    assign en_reset_n = en && rst_n;

    always_ff @(posedge clk or negedge en_reset_n) begin
        if (!en_reset_n) en_sync <= 2'b00;
        else en_sync <= {en_sync[0], 1'b1};
    end

    assign awake = en_sync[1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) mode_sync <= 2'b00;
        else mode_sync <= {mode_sync[0], mode};
    end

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
    // Each bias mode keeps its own code. A mode is searched on its first entry after reset and
    // loads its held code on every later entry. Asleep, everything holds, and a search that the
    // sleep cut short starts again from the MSB.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state      <= START;
            code       <= 5'd0;
            dh         <= 1'b0;
            done       <= 1'b0;
            cal_err    <= 1'b0;
            phase      <= 3'd0;
            bit_index  <= 3'd4;
            mode_now   <= 1'b0;
            held[0]    <= 5'd0;
            held[1]    <= 5'd0;
            held_valid <= 2'b00;
        end else if (!awake) begin
            if (state == SEARCH) state <= START;
        end else if (manual_sync[1]) begin
            // manual code with the half step, as a searched code would have
            state   <= MANUAL_CODE;
            code    <= code_in;
            dh      <= 1'b1;
            done    <= 1'b0;
            cal_err <= 1'b0;
        end else if (mode_sync[1] != mode_now && held_valid[mode_sync[1]] && state != MANUAL_CODE) begin
            // later entry into a bias mode: load its held code
            mode_now <= mode_sync[1];
            code     <= held[mode_sync[1]];
            dh       <= 1'b1;
            done     <= 1'b1;
            cal_err  <= (held[mode_sync[1]] == 5'd0) || (held[mode_sync[1]] == 5'd31);
            state    <= HOLD;
        end else if (mode_sync[1] != mode_now && state != MANUAL_CODE && state != START) begin
            // first entry: search it
            state <= START;
        end else begin
            case (state)
                START, MANUAL_CODE: begin
                    mode_now  <= mode_sync[1];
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
                    done                 <= 1'b1;
                    cal_err              <= (code == 5'd0) || (code == 5'd31);
                    held[mode_now]       <= code;
                    held_valid[mode_now] <= 1'b1;
                    state                <= HOLD;
                end

                default: state <= HOLD;
            endcase
        end
    end

endmodule
