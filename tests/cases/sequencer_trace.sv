// Prints the sequencer's phases after each rising clock edge, with a fixed comparator pattern.
`timescale 1ns / 1ps
module sequencer_trace;
    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b1;
    logic        comp = 1'b0;
    logic [39:0] phases;
    logic [9:0]  dout;
    logic        valid;
    int          edge_count = 0;

    sequencer dut (.clk(clk), .rst_n(rst_n), .start(start), .comp(comp), .phases(phases), .dout(dout), .valid(valid));

    always #1136 clk = ~clk;

    initial begin
        #100 rst_n = 1'b0;
        #10 $display("reset %b %b %b", phases, dout, valid);
        #3000 rst_n = 1'b1;
    end

    // comparator pattern: a 13-bit LFSR step on each falling edge
    logic [12:0] pattern = 13'h1a5b;
    always @(negedge clk) begin
        pattern <= {pattern[11:0], pattern[12] ^ pattern[3] ^ pattern[2] ^ pattern[0]};
        comp <= pattern[12];
    end

    always @(posedge clk) if (rst_n) begin
        #10 $display("edge %0d %b %b %b %b", edge_count, comp, phases, dout, valid);
        edge_count <= edge_count + 1;
        if (edge_count == 100) $finish;
    end
endmodule
