// Reset of the sequencer's gate netlist from unknown flops, in a conversion and in idle
`timescale 1ns / 1ps
module sequencer_reset_tb;
    localparam real HALF = 1136.5;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        comp = 1'b0;
    wire  [39:0] phases;
    wire  [9:0]  dout;
    wire         valid;

    int          reset_unknowns = 0;
    int          reset_checks = 0;
    int          power_up_unknowns = 0;
    int          trials = 0;
    int          file;
    string       path;

    sequencer dut (.clk(clk), .rst_n(rst_n), .start(start), .comp(comp), .phases(phases), .dout(dout),
                   .valid(valid));

    always #HALF clk = ~clk;

    function automatic int unknowns();
        logic [50:0] word = {valid, dout, phases};
        int count = 0;
        for (int index = 0; index < 51; index++)
            if (word[index] !== 1'b0 && word[index] !== 1'b1) count++;
        return count;
    endfunction

    task automatic check(string where);
        int count = unknowns();
        reset_checks++;
        if (count != 0) begin
            reset_unknowns += count;
            $display("unknown %0d bits %s at %0t: %b %b %b", count, where, $time, phases, dout, valid);
        end
    endtask

    // Reset held for some periods, then released between edges with start low
    task automatic reset_and_idle(int offset, int held, int after, int pattern);
        #(offset) rst_n = 1'b0;
        #1 check("on assertion");
        for (int period = 0; period < held; period++) begin
            @(posedge clk) start = pattern[period % 32];
            comp = pattern[(period + 7) % 32];
            #1 check("held after an edge");
            @(negedge clk) check("held between edges");
        end
        start = 1'b0;
        rst_n = 1'b1;
        #1 check("on release");
        for (int period = 0; period < after; period++) begin
            @(posedge clk) comp = pattern[(period + 13) % 32];
            #1 check("idle after an edge");
            @(negedge clk) check("idle between edges");
        end
        trials++;
    endtask

    initial begin
        string kind;
        int periods, offset, held, after, pattern, fields;

        if (!$value$plusargs("trials=%s", path)) begin
            $display("error: +trials=FILE is required");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $finish;
        end

        // flops start unknown: a few periods with no reset
        repeat (3) @(negedge clk) power_up_unknowns += unknowns();

        while (!$feof(file)) begin
            fields = $fscanf(file, "%s %d %d %d %d %d\n", kind, periods, offset, held, after, pattern);
            if (fields != 6) begin
                if (fields > 0) $display("error: trial line with %0d fields", fields);
                break;
            end
            // Points of a conversion count edges after start is seen in P1, points of idle count edges
            // with start low. The power-up trial resets straight away.
            @(negedge clk);
            if (kind == "conversion") start = 1'b1;
            else if (kind == "idle" || kind == "power_up") start = 1'b0;
            else begin
                $display("error: trial kind %s", kind);
                break;
            end
            for (int period = 0; period < periods; period++) begin
                @(posedge clk);
                comp = pattern[period % 32];
                if (kind == "conversion") start = pattern[(period + 3) % 32];
            end
            reset_and_idle(offset, held, after, pattern);
        end
        $fclose(file);

        $display("power_up_unknowns = %0d", power_up_unknowns);
        $display("reset_trials = %0d", trials);
        $display("reset_checks = %0d", reset_checks);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("done");
        $finish;
    end
endmodule
