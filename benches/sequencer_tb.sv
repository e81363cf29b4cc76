// Sequencer RTL against expected phase and output words, one vector a clock period
`timescale 1ns / 1ps
module sequencer_tb;
    localparam int DEPTH = 1 << 17;
    localparam int REPORTED = 20;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        comp = 1'b0;
    logic [39:0] phases;
    logic [9:0]  dout;
    logic        valid;

    // vector: start, comp, valid, dout[9:0], phases[39:0]
    logic [52:0] vectors [DEPTH];
    int          rows;
    int          failures = 0;
    int          words_checked = 0;
    int          phase_words_checked = 0;
    int          reported = 0;
    string       path;

    sequencer dut (.clk(clk), .rst_n(rst_n), .start(start), .comp(comp), .phases(phases), .dout(dout),
                   .valid(valid));

    // 2.273 us clock period
    always #1136.5 clk = ~clk;

    function automatic int differences(logic [52:0] want);
        int count = 0;
        for (int index = 0; index < 40; index++)
            if (phases[index] !== want[index]) count++;
        for (int index = 0; index < 10; index++)
            if (dout[index] !== want[40 + index]) count++;
        if (valid !== want[50]) count++;
        return count;
    endfunction

    initial begin
        if (!$value$plusargs("vectors=%s", path) || !$value$plusargs("rows=%d", rows)) begin
            $display("error: +vectors=FILE and +rows=N are required");
            $finish;
        end
        if (rows < 1 || rows > DEPTH) begin
            $display("error: %0d rows do not fit in %0d", rows, DEPTH);
            $finish;
        end
        $readmemh(path, vectors, 0, rows - 1);

        // Reset is released between edges, so row 0 is the state that reset leaves.
        repeat (2) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        for (int row = 0; row < rows; row++) begin
            int count;
            count = differences(vectors[row]);
            if (count != 0) begin
                failures += count;
                if (reported < REPORTED) begin
                    $display("mismatch %0d %b %b %b", row, phases, dout, valid);
                    reported++;
                end
            end
            phase_words_checked++;
            if (vectors[row][50]) words_checked++;

            // comparator and start settle between edges, as the latch output does
            start = vectors[row][52];
            comp  = vectors[row][51];
            @(posedge clk);
            @(negedge clk);
        end

        $display("failures = %0d", failures);
        $display("words_checked = %0d", words_checked);
        $display("phase_words_checked = %0d", phase_words_checked);
        $display("done");
        $finish;
    end
endmodule
