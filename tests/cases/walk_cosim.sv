// Walking-one stand-in with the ports of the sequencer's cosim wrapper, to prove the node order of
// the d_cosim instance. Each clock edge moves the one up the 51 output bits ({phase_high_word,
// phase_low}); rst_n low puts it back on bit 0, start low holds it, and comp high inverts every output.
module sequencer_cosim (
    input  logic [3:0]  control,
    output logic [31:0] phase_low,
    output logic [18:0] phase_high_word
);
    logic [5:0]  position;
    logic [50:0] one_hot;

    always_ff @(posedge control[3] or negedge control[2]) begin
        if (!control[2])
            position <= 6'd0;
        else if (control[1] && position != 6'd50)
            position <= position + 6'd1;
    end

    assign one_hot = 51'd1 << position;
    assign {phase_high_word, phase_low} = control[0] ? ~one_hot : one_hot;
endmodule
