`timescale 1ns / 1ps

// Self-checking testbench of jords_seq

module jords_seq_tb;

    localparam realtime PERIOD = 4.0;
    localparam realtime SAMPLE = 0.1;
    localparam realtime TOLERANCE = 0.001;

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic pd = 1'b0;
    logic rclr = 1'b0;
    wire  rst, en, ready;

    int passed = 0;
    int failed = 0;
    int unknowns = 0;
    int edges = 0;
    int ready_falls = 0;
    bit reset_seen = 1'b0;
    realtime ready_rise = 0.0;
    realtime rst_rise = 0.0;
    realtime rst_fall = 0.0;

    jords_seq dut (
        .CLK  (clk),
        .PD   (pd),
        .RCLR (rclr),
        .RST  (rst),
        .EN   (en),
        .READY(ready)
    );

    // Clock, rising edges at 2 + 4k ns
    always #(PERIOD / 2) if (clock_on) clk = !clk;

    // Output monitors
    always @(posedge clk) edges++;
    always @(posedge ready) ready_rise = $realtime;
    always @(negedge ready) ready_falls++;
    always @(posedge rst) rst_rise = $realtime;
    always @(negedge rst) rst_fall = $realtime;

    // Icarus 13 returns 1 from $isunknown on a concatenation even when every
    // bit is known, so the reduction XOR stands in for it.
    function automatic bit any_unknown();
        return (^{rst, en, ready}) === 1'bx;
    endfunction

    always @(rst, en, ready)
        if (reset_seen && any_unknown()) begin
            unknowns++;
            $display("FAIL at %0.3f ns: unknown output RST=%b EN=%b READY=%b", $realtime, rst, en, ready);
        end

    task automatic check(input bit condition, input string what);
        if (condition)
            passed++;
        else begin
            failed++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    task automatic expect_outputs(input logic rst_value, input logic ready_value, input string what);
        check(rst === rst_value && ready === ready_value && en === ready_value,
              $sformatf("%s: RST=%b EN=%b READY=%b, expected RST=%b EN=READY=%b",
                        what, rst, en, ready, rst_value, ready_value));
    endtask

    function automatic bit near(input realtime a, input realtime b);
        return a > b - TOLERANCE && a < b + TOLERANCE;
    endfunction

    // Next rising edge is lead ns after PD falls
    task automatic wake(input realtime lead);
        realtime fall;
        int first;

        @(posedge clk);
        #(PERIOD - lead);
        pd = 1'b0;
        fall = $realtime;
        first = edges;

        repeat (2) begin
            @(posedge clk);
            #SAMPLE;
            expect_outputs(1'b1, 1'b0, $sformatf("lead %0.2f ns, edge %0d", lead, edges - first));
        end

        @(posedge clk);
        #SAMPLE;
        expect_outputs(1'b0, 1'b1, $sformatf("lead %0.2f ns, edge 3", lead));
        check(near(ready_rise - fall, lead + 2 * PERIOD),
              $sformatf("lead %0.2f ns: READY %0.3f ns after PD fell", lead, ready_rise - fall));
        check(ready_rise - fall > 2 * PERIOD && ready_rise - fall <= 3 * PERIOD,
              $sformatf("lead %0.2f ns: READY outside 8 to 12 ns", lead));
        check(near(rst_fall, ready_rise),
              $sformatf("lead %0.2f ns: RST fell at %0.3f ns, READY rose at %0.3f ns", lead, rst_fall, ready_rise));
    endtask

    // PD asserted between edges
    task automatic power_down(input realtime after_edge, input string what);
        @(posedge clk);
        #after_edge;
        pd = 1'b1;
        #TOLERANCE;
        expect_outputs(1'b1, 1'b0, what);
    endtask

    // RCLR high for one cycle, set up 1 ns after an edge
    task automatic read_clear();
        int falls;

        falls = ready_falls;
        @(posedge clk);
        #1.0;
        rclr = 1'b1;
        @(posedge clk);
        #SAMPLE;
        rclr = 1'b0;
        expect_outputs(1'b1, 1'b1, "read-clear, first edge");
        check(near(rst_rise, $realtime - SAMPLE), "read-clear: RST rose off the sampling edge");
        @(posedge clk);
        #SAMPLE;
        expect_outputs(1'b0, 1'b1, "read-clear, second edge");
        check(near(rst_fall - rst_rise, PERIOD),
              $sformatf("read-clear: RST high for %0.3f ns", rst_fall - rst_rise));
        repeat (2) @(posedge clk);
        #SAMPLE;
        expect_outputs(1'b0, 1'b1, "read-clear, two cycles later");
        check(ready_falls == falls, "read-clear: READY fell");
    endtask

    initial begin
        // Reset with the clock stopped
        #1.0;
        pd = 1'b1;
        #TOLERANCE;
        check(!any_unknown(), "reset with no clock left an unknown output");
        expect_outputs(1'b1, 1'b0, "reset with no clock");
        reset_seen = 1'b1;

        clock_on = 1'b1;
        repeat (3) @(posedge clk);
        #SAMPLE;
        expect_outputs(1'b1, 1'b0, "clocked with PD high");

        // Third-edge rule at several phases
        wake(0.001);
        power_down(1.3, "PD after wake at lead 0.001 ns");
        wake(0.1);
        power_down(0.5, "PD after wake at lead 0.1 ns");
        wake(1.0);
        power_down(2.0, "PD after wake at lead 1 ns");
        wake(2.0);
        power_down(3.5, "PD after wake at lead 2 ns");
        wake(3.0);
        power_down(1.0, "PD after wake at lead 3 ns");
        wake(3.9);

        // Read-clear
        read_clear();
        read_clear();

        // RCLR during wake-up leaves the third-edge rule alone
        power_down(1.0, "PD before read-clear during wake-up");
        rclr = 1'b1;
        wake(1.5);
        rclr = 1'b0;

        // PD during wake-up restarts the count
        power_down(1.0, "PD before interrupted wake-up");
        @(posedge clk);
        #3.0;
        pd = 1'b0;
        repeat (2) @(posedge clk);
        #1.0;
        pd = 1'b1;
        #TOLERANCE;
        expect_outputs(1'b1, 1'b0, "PD after two edges of wake-up");
        @(posedge clk);
        #SAMPLE;
        expect_outputs(1'b1, 1'b0, "held by PD after interrupted wake-up");
        wake(2.5);

        // Short PD pulse between edges
        @(posedge clk);
        #1.0;
        pd = 1'b1;
        #0.5;
        expect_outputs(1'b1, 1'b0, "short PD pulse");
        pd = 1'b0;
        repeat (2) begin
            @(posedge clk);
            #SAMPLE;
            expect_outputs(1'b1, 1'b0, "wake-up after short PD pulse");
        end
        @(posedge clk);
        #SAMPLE;
        expect_outputs(1'b0, 1'b1, "third edge after short PD pulse");
        read_clear();

        // PD with the clock stopped
        clock_on = 1'b0;
        #(2 * PERIOD);
        pd = 1'b1;
        #TOLERANCE;
        expect_outputs(1'b1, 1'b0, "PD with the clock stopped");

        check(unknowns == 0, $sformatf("%0d unknown outputs after reset", unknowns));
        finish();
    end

    task automatic finish();
        $display("failures = %0d", failed);
        $display("reset_unknowns = %0d", unknowns);
        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed != 0);
    endtask

    initial begin
        #10000;
        check(1'b0, "timeout");
        finish();
    end

endmodule
