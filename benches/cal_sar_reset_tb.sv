// Reset test of the calibration search
`timescale 1ns / 1ps

module cal_sar_reset_tb;

    localparam real PERIOD_NS = 100.0;
    localparam int WAIT_CYCLES = 60;

    // Inputs other than the clock start unknown
    logic       clk = 1'b0;
    logic       rst_n;
    logic       manual;
    logic [4:0] code_in;
    logic       en;
    logic       mode;
    logic       cmp;
    logic       cmp_driven = 1'b0;
    logic       model_cmp;
    logic [4:0] code;
    logic       dh;
    logic       done;
    logic       cal_err;
    logic [7:0] outputs;
    logic [7:0] unknown_seen = 8'd0;
    logic       armed = 1'b0;
    int         edges = 0;
    int         start_edge;

    cal_sar dut (
        .clk,
        .rst_n,
        .manual,
        .cmp,
        .code_in,
        .en,
        .mode,
        .code,
        .dh,
        .done,
        .cal_err
    );

    cal_sar_analog analog (
        .code,
        .dh,
        .en,
        .mode,
        .cmp(model_cmp)
    );

    assign cmp = cmp_driven ? model_cmp : 1'bx;
    assign outputs = {code, dh, done, cal_err};

    always #(PERIOD_NS / 2) clk = !clk;

    always @(posedge clk) edges++;

    // Name an output bit
    function automatic string bit_name(input int index);
        case (index)
            2: return "DH";
            1: return "DONE";
            0: return "CAL_ERR";
            default: return $sformatf("CODE[%0d]", index - 3);
        endcase
    endfunction

    // Record every output bit seen unknown since the first reset assertion
    task sample(input string when);
        if (armed) begin
            for (int index = 0; index < 8; index++) begin
                if ($isunknown(outputs[index]) && !unknown_seen[index]) begin
                    unknown_seen[index] = 1'b1;
                    $display("cal_sar_reset_tb: %s is %b at %0d ns, %s", bit_name(index), outputs[index], $time, when);
                end
            end
        end
    endtask

    always @(posedge clk) sample("on a rising clock edge");
    always @(negedge clk) sample("on a falling clock edge");
    always @(outputs) sample("on an output change");

    // Wait for DONE from start_edge
    task finish_search(input string name);
        while (done !== 1'b1 && edges - start_edge < WAIT_CYCLES) @(negedge clk);
        if (done === 1'b1)
            $display("cal_sar_reset_tb: %s, DONE after %0d cycles with CODE %0d", name, edges - start_edge, code);
        else
            $display("cal_sar_reset_tb: %s, DONE not seen after %0d cycles", name, edges - start_edge);
        repeat (5) @(negedge clk);
    endtask

    initial begin
        // Run the clock with every other input unknown, then assert reset between edges
        #(2.5 * PERIOD_NS + 3);
        rst_n = 1'b0;
        armed = 1'b1;
        $display("cal_sar_reset_tb: reset asserted at %0d ns with CMP, MANUAL, EN, MODE and CODE_IN unknown", $time);

        // Drive MANUAL, EN, MODE and CMP before the release
        // CODE_IN stays unknown, because it is read only while MANUAL is high.
        repeat (4) @(negedge clk);
        manual = 1'b0;
        en = 1'b1;
        mode = 1'b0;
        cmp_driven = 1'b1;
        #13 rst_n = 1'b1;
        start_edge = edges;
        finish_search("first search");

        // Reset in mid-search with CMP unknown while reset is asserted
        repeat (12) @(negedge clk);
        #21 rst_n = 1'b0;
        cmp_driven = 1'b0;
        repeat (3) @(negedge clk);
        cmp_driven = 1'b1;
        #13 rst_n = 1'b1;
        start_edge = edges;
        finish_search("search after a reset in mid-search");

        // Pulse reset for 20 ns between edges
        repeat (7) @(negedge clk);
        #10 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        start_edge = edges;
        finish_search("search after a short reset");

        // Take a code in test mode, then search again
        code_in = 5'd11;
        #7 manual = 1'b1;
        repeat (10) @(negedge clk);
        $display("cal_sar_reset_tb: manual mode, CODE %0d DH %b DONE %b", code, dh, done);
        #7 manual = 1'b0;
        start_edge = edges;
        finish_search("search after test mode");

        $display("reset_unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
