// One conversion of the sequencer for switching activity, with a fixed comparator pattern
`timescale 1ns / 1ps
module conversion_tb;
    localparam real PERIOD = 2272.7;
    localparam int STEPS = 44;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic comp = 1'b0;
    logic [39:0] phases;
    logic [9:0] dout;
    logic valid;
    logic [10:0] pattern = 11'b10110010110;
    localparam logic [9:0] pattern_word = 10'b1011001011;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .start(start), .comp(comp),
        .phases(phases), .dout(dout), .valid(valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    // The latch resolves in S4 (LAT), so comp moves late in that step, ahead of the edge that
    // registers it. The step is counted here because a routed netlist has no step register.
    int edges = -1;
    always @(posedge clk) if (start) edges <= edges + 1;

    always @(negedge clk) begin
        #(PERIOD / 4);
        if (edges % 4 == 2) begin
            comp <= pattern[10];
            pattern <= {pattern[9:0], pattern[10]};
        end
    end

    initial begin
        repeat (2) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        @(posedge clk);
        #(PERIOD / 4) start = 1'b1;

        // Back-to-back conversions keep start high, so the dump covers exactly one conversion.
        $dumpfile("conversion.vcd");
        $dumpvars(0, conversion_tb.dut);
        repeat (STEPS) @(posedge clk);
        #(PERIOD / 4);
        if (valid !== 1'b1 || dout !== pattern_word)
            $fatal(1, "conversion_tb: word %b, valid %b, expected %b", dout, valid, pattern_word);
        $display("conversion_tb: word %b", dout);
        $finish;
    end
endmodule
