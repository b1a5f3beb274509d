// Bias loop model for the search logic
`timescale 1ns / 1ps

package cal_sar_analog_pkg;
    typedef enum {NORMAL, IREF_MISSING, CMP_STUCK_HIGH} mode_t;
endpackage

module cal_sar_analog (
    input  logic [4:0] code,
    input  logic       dh,
    input  logic       en,
    input  logic       mode,
    output logic       cmp
);

    import cal_sar_analog_pkg::*;

    // Bias settling and comparator decision, 150 ns + 200 ns
    real settle_ns = 350.0;

    // Slower decision within this overdrive, set by the testbench for the near-edge cases
    real near_band = 0.1;
    real near_ns = 350.0;

    // Target current in DAC steps, in the full and the low-power mode
    real target = 15.75;
    real target_low = 9.25;
    mode_t behaviour = NORMAL;
    event reconfigure;

    real current;
    real delay_ns;
    logic decision;

    // Set the target and the comparator mode
    task configure(input real new_target, input mode_t new_mode);
        target = new_target;
        behaviour = new_mode;
        ->reconfigure;
    endtask

    task configure_low(input real new_target);
        target_low = new_target;
        ->reconfigure;
    endtask

    // Settle after every change of the code, the half step, the target, EN or MODE
    // The opposite decision is shown until the delay has passed, so that a sample taken too
    // early always gives a wrong code. A change during settling starts the delay again. With EN
    // low the comparator is off and CMP is low.
    initial forever begin
        real aim;

        aim = mode ? target_low : target;
        current = code + 0.5 * dh;
        decision = current > aim;
        delay_ns = (current - aim < near_band && aim - current < near_band) ? near_ns : settle_ns;

        case (behaviour)
            IREF_MISSING:   cmp = 1'b0;
            CMP_STUCK_HIGH: cmp = 1'b1;
            default: begin
                cmp = en ? !decision : 1'b0;
                if (en)
                    fork
                        #(delay_ns) cmp = decision;
                    join_none
            end
        endcase

        @(code or dh or reconfigure or en or mode);
        disable fork;
    end

endmodule
