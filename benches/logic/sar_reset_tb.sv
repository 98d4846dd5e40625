// Trim SAR reset test

`timescale 1ns / 1ps

module sar_reset_tb;

    localparam time PERIOD = 20us;
    localparam time STROBE = 100ns;
    localparam int  TARGET = 11;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start;
    logic       cmp;
    logic       comparator_on = 1'b0;
    logic [4:0] trim;
    logic       done;

    int  unknown_outputs = 0;
    int  samples = 0;
    bit  armed = 1'b0;

    sar_trim dut (
        .clk  (clk),
        .rst_n(rst_n),
        .start(start),
        .cmp  (cmp),
        .trim (trim),
        .done (done)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic check(input string when);
        samples++;

        // Reduce with XOR, because Icarus 13's $isunknown reads true inside a task.
        if ((^{done, trim}) === 1'bx) begin
            unknown_outputs++;
            $display("%t: %s: done = %b, trim = %b", $realtime, when, done, trim);
        end
    endtask

    // check on every output change and on a fine strobe
    always @(done or trim) if (armed) check("change");
    always #STROBE if (armed) check("strobe");

    // Drive cmp to x while the comparator is stopped, because its latch holds no defined level then.
    always @(posedge clk) begin
        #1us;
        cmp = comparator_on ? (trim > TARGET) : 1'bx;
    end

    task automatic periods(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic pulse_start;
        @(posedge clk);
        #2us start = 1'b1;
        @(posedge clk);
        #2us start = 1'b0;
    endtask

    task automatic reset_between_edges;
        @(posedge clk);
        #3us rst_n = 1'b0;
        @(posedge clk);
        #5us rst_n = 1'b1;
    endtask

    initial begin
        rst_n = 1'bx;
        start = 1'bx;
        cmp = 1'bx;

        // first reset edge with every input unknown
        #3us rst_n = 1'b0;
        #1ps armed = 1'b1;
        check("first reset edge");
        $display("reset asserted at %t", $realtime);
        periods(2);

        // release with the comparator stopped
        #5us start = 1'b0;
        rst_n = 1'b1;
        periods(3);

        // search, then stop the comparator
        comparator_on = 1'b1;
        pulse_start;
        periods(7);
        comparator_on = 1'b0;
        periods(3);
        $display("first search ended at code %0d, done %b", trim, done);

        // reset in the middle of a search
        comparator_on = 1'b1;
        pulse_start;
        periods(2);
        reset_between_edges;
        periods(2);
        pulse_start;
        periods(7);
        comparator_on = 1'b0;
        periods(3);
        $display("search after reset ended at code %0d, done %b", trim, done);

        // reset with start held high, then reset while idle
        comparator_on = 1'b1;
        @(posedge clk);
        #2us start = 1'b1;
        periods(2);
        reset_between_edges;
        periods(8);
        start = 1'b0;
        comparator_on = 1'b0;
        reset_between_edges;
        periods(3);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset test finished");
        $finish;
    end

endmodule
