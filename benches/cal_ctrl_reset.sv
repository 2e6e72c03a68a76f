// Calibration logic reset test
`timescale 1ns / 1ps

module cal_ctrl_reset;

    localparam real PERIOD_NS = 25.0;
    localparam int OUTPUT_BITS = 12;
    localparam int RESET_PERIODS = 4;
    localparam int RUN_PERIODS = 90;
    localparam int HALF_RUN_PERIODS = 30;
    localparam int UNKNOWN_PERIODS = 20;

    logic clk, rst_n, fine_a16, fine_b16;
    logic cal_short, cal_done;
    logic [4:0] trim_a, trim_b;

    cal_ctrl logic_under_test (
        .clk(clk),
        .rst_n(rst_n),
        .fine_a16(fine_a16),
        .fine_b16(fine_b16),
        .cal_short(cal_short),
        .trim_a(trim_a),
        .trim_b(trim_b),
        .cal_done(cal_done)
    );

    initial begin
        clk = 1'b0;
        forever #(PERIOD_NS / 2) clk = ~clk;
    end

    // Output bits found unknown at any checked instant, in the order cal_short, trim_a, trim_b, cal_done
    logic [OUTPUT_BITS - 1:0] ever_unknown = '0;
    int instants = 0;

    function automatic string bit_name(input int index);
        if (index == OUTPUT_BITS - 1) return "cal_short";
        if (index >= 6) return $sformatf("trim_a[%0d]", index - 6);
        if (index >= 1) return $sformatf("trim_b[%0d]", index - 1);
        return "cal_done";
    endfunction

    task automatic check_outputs(input string instant);
        logic [OUTPUT_BITS - 1:0] outputs;

        // Gather the outputs first: Icarus 13 takes $isunknown of a concatenation as unknown
        outputs = {cal_short, trim_a, trim_b, cal_done};
        instants++;
        for (int i = 0; i < OUTPUT_BITS; i++) begin
            if ($isunknown(outputs[i])) begin
                if (!ever_unknown[i])
                    $display("cal_ctrl_reset: %s unknown at %.1f ns, %s: cal_short %b, trim_a %b, trim_b %b, cal_done %b",
                             bit_name(i), $realtime, instant, cal_short, trim_a, trim_b, cal_done);
                ever_unknown[i] = 1'b1;
            end
        end
    endtask

    // Reset with unknown inputs
    task automatic reset_with_unknown_inputs(input string name);
        fine_a16 = 1'bx;
        fine_b16 = 1'bx;
        @(posedge clk);
        #5;
        rst_n = 1'b0;
        #1;
        check_outputs({name, ", 1 ns after the reset"});
        repeat (RESET_PERIODS) begin
            @(negedge clk);
            #1;
            check_outputs({name, ", in reset with unknown inputs"});
            @(posedge clk);
            #1;
            check_outputs({name, ", in reset with unknown inputs"});
        end

        // Define the inputs while the reset is held
        fine_a16 = 1'b1;
        fine_b16 = 1'b0;
        repeat (RESET_PERIODS) begin
            @(posedge clk);
            #1;
            check_outputs({name, ", in reset with known inputs"});
        end
    endtask

    // Release and run
    task automatic release_and_run(input string name, input int periods);
        @(posedge clk);
        #5;
        rst_n = 1'b1;
        #1;
        check_outputs({name, ", 1 ns after the release"});
        for (int period = 0; period < periods; period++) begin
            @(negedge clk);
            #1;
            check_outputs({name, ", after the release"});

            // Vary the inputs
            fine_a16 = period % 3 != 0;
            fine_b16 = period % 5 == 0;
            @(posedge clk);
            #1;
            check_outputs({name, ", after the release"});
        end
    endtask

    initial begin
        int unknown;

        // Power-up
        rst_n = 1'bx;
        fine_a16 = 1'bx;
        fine_b16 = 1'bx;
        repeat (3) @(posedge clk);
        reset_with_unknown_inputs("power-up");
        release_and_run("power-up", RUN_PERIODS);
        $display("cal_ctrl_reset: after the first search cal_done %b, trim_a %0d, trim_b %0d", cal_done, trim_a, trim_b);

        // Reset after a search
        reset_with_unknown_inputs("reset after a search");
        release_and_run("reset after a search", HALF_RUN_PERIODS);

        // Leave the inputs unknown in a search until the trim codes turn unknown, then reset
        fine_a16 = 1'bx;
        fine_b16 = 1'bx;
        repeat (UNKNOWN_PERIODS) @(posedge clk);
        #1;
        $display("cal_ctrl_reset: before the reset in the search trim_a %b, trim_b %b", trim_a, trim_b);
        reset_with_unknown_inputs("reset in a search");
        release_and_run("reset in a search", RUN_PERIODS);

        unknown = 0;
        for (int i = 0; i < OUTPUT_BITS; i++) unknown += ever_unknown[i];
        $display("cal_ctrl_reset: %0d checked instants", instants);
        $display("reset_unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
