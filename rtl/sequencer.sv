// Jalcyc sequencer.
// A conversion is four sampling periods (P1 to P4) and ten bit cycles of four steps (S1 to S4), one
// clock period each. The step counter decodes into the switch phases of the residue, hold and comparator
// networks, and the comparator decision is registered on the rising edge that leaves P4 or S4. The last
// cycle's S4 would only give b11, so it resets the main OTA instead (R4). The word (b1 first, as
// dout[9]) is published when the last cycle ends, with valid high for one period.
module sequencer #(
    parameter int BITS = 10
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            start,
    input  logic            comp,
    output logic [39:0]     phases,
    output logic [BITS-1:0] dout,
    output logic            valid
);
    localparam int CYCLES = BITS;

    // Phase bit positions, shared with the switch table in doc/architecture.rst
    localparam int XZ = 0, T1X = 1, T1Z = 2, B1H = 3, B1Z = 4, B1O = 5, B2O = 6, B2Z = 7;
    localparam int T4X = 8, T4Z = 9, BIN = 10, B4P = 11, B4N = 12, B4Z = 13;
    localparam int TPG = 14, TPZ = 15, BPH = 16, BPO = 17, BPZ = 18;
    localparam int RG = 19, RZ = 20, B2PO = 21, B2PZ = 22, B4PP = 23, B4PN = 24, B4PZ = 25;
    localparam int H1T = 26, H2T = 27, H1B = 28, H2B = 29;
    localparam int AZ = 30, TRK = 31, LAT = 32, CM1 = 33, CM2 = 34, HPS = 35, HPZ = 36;
    localparam int HOZ = 37, GZ = 38, OZ = 39;

    logic [1:0]      step;
    logic [3:0]      cycle;
    logic            decision;
    logic            cm_toggle;
    logic [BITS-1:0] bits;

    // Step and cycle counters
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step      <= 2'd0;
            cycle     <= 4'd0;
            decision  <= 1'b0;
            bits      <= '0;
            dout      <= '0;
            valid     <= 1'b0;
            cm_toggle <= 1'b0;
        end else begin
            cm_toggle <= ~cm_toggle;
            valid     <= 1'b0;
            if (start || cycle != 4'd0 || step != 2'd0) begin
                step <= step + 2'd1;
                if (step == 2'd3) begin
                    decision <= comp;
                    if (cycle == 4'(CYCLES)) begin
                        cycle <= 4'd0;
                        dout  <= bits;
                        valid <= 1'b1;
                    end else begin
                        cycle <= cycle + 4'd1;
                        bits[BITS-1-int'(cycle)] <= comp;
                    end
                end
            end
        end
    end

    // Phase decode
    logic p1, p2, p3, p4, s1, s2, s3, s4, r4;

    always_comb begin
        p1 = (cycle == 4'd0) && (step == 2'd0);
        p2 = (cycle == 4'd0) && (step == 2'd1);
        p3 = (cycle == 4'd0) && (step == 2'd2);
        p4 = (cycle == 4'd0) && (step == 2'd3);
        s1 = (cycle != 4'd0) && (step == 2'd0);
        s2 = (cycle != 4'd0) && (step == 2'd1);
        s3 = (cycle != 4'd0) && (step == 2'd2);
        r4 = (cycle == 4'(CYCLES)) && (step == 2'd3);
        s4 = (cycle != 4'd0) && (step == 2'd3) && !r4;

        phases       = '0;
        phases[XZ]   = s1 | p1 | p2 | r4;
        phases[T1X]  = s2 | s4 | p3 | p4;
        phases[T1Z]  = s3 | p1 | p2 | r4;
        phases[B1H]  = s2;
        phases[B1Z]  = s3 | p1 | p2 | r4;
        phases[B1O]  = s4 | p3 | p4;
        phases[B2O]  = s2 | s3;
        phases[B2Z]  = ~(s2 | s3);
        phases[T4X]  = s2 | p3;
        phases[T4Z]  = s1 | s3 | s4 | p1 | p4 | r4;
        phases[BIN]  = p1;
        phases[B4P]  = s2 & decision;
        phases[B4N]  = s2 & ~decision;
        phases[B4Z]  = ~(p1 | p2 | s2);
        phases[TPG]  = s1 | p1;
        phases[TPZ]  = ~(s1 | p1);
        phases[BPH]  = s1;
        phases[BPO]  = s4 | p1 | p4;
        phases[BPZ]  = s2 | s3 | p2 | p3 | r4;
        phases[RG]   = s1 | p2;
        phases[RZ]   = ~(s1 | p2);
        phases[B2PO] = s1 | p2;
        phases[B2PZ] = ~(s1 | p2);
        phases[B4PP] = s1 & decision;
        phases[B4PN] = s1 & ~decision;
        phases[B4PZ] = ~(p1 | s1);
        phases[H1T]  = s1 | s2 | p1 | p3;
        phases[H2T]  = s3 | s4 | p1 | p2 | p4 | r4;
        phases[H1B]  = s1 | s2 | p1 | p3;
        phases[H2B]  = s3 | s4 | p2 | p4 | r4;
        phases[AZ]   = s1 | s2 | p1 | p2;
        phases[TRK]  = s3 | p3;
        phases[LAT]  = s4 | p4 | r4;
        phases[CM1]  = cm_toggle;
        phases[CM2]  = ~cm_toggle;
        phases[HPS]  = s2 | p3;
        phases[HPZ]  = s1 | p1;
        phases[HOZ]  = p1;
        phases[GZ]   = r4;
        phases[OZ]   = r4;
    end
endmodule
