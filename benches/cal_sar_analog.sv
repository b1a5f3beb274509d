// Bias loop model for the search logic
`timescale 1ns / 1ps

package cal_sar_analog_pkg;
    typedef enum {NORMAL, IREF_MISSING, CMP_STUCK_HIGH} mode_t;
endpackage

module cal_sar_analog (
    input  logic [4:0] code,
    input  logic       dh,
    output logic       cmp
);

    import cal_sar_analog_pkg::*;

    // Bias settling and comparator decision, 150 ns + 200 ns
    real settle_ns = 350.0;

    // Slower decision within this overdrive, set by the testbench for the near-edge cases
    real near_band = 0.1;
    real near_ns = 350.0;

    // Target current in DAC steps
    real target = 15.75;
    mode_t mode = NORMAL;
    event reconfigure;

    real current;
    real delay_ns;
    logic decision;

    // Set the target and the comparator mode
    task configure(input real new_target, input mode_t new_mode);
        target = new_target;
        mode = new_mode;
        ->reconfigure;
    endtask

    // Settle after every change of the code, the half step or the target
    // The opposite decision is shown until the delay has passed, so that a sample taken too
    // early always gives a wrong code. A change during settling starts the delay again.
    initial forever begin
        current = code + 0.5 * dh;
        decision = current > target;
        delay_ns = (current - target < near_band && target - current < near_band) ? near_ns : settle_ns;

        case (mode)
            IREF_MISSING:   cmp = 1'b0;
            CMP_STUCK_HIGH: cmp = 1'b1;
            default: begin
                cmp = !decision;
                fork
                    #(delay_ns) cmp = decision;
                join_none
            end
        endcase

        @(code or dh or reconfigure);
        disable fork;
    end

endmodule
