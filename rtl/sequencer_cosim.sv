// d_cosim wrapper: one 4-bit input and two outputs of 32 bits or fewer, because the ngspice shim
// shifts an int to test each bit.
module sequencer_cosim (
    input  logic [3:0]  control,
    output logic [31:0] phase_low,
    output logic [18:0] phase_high_word
);
    logic [39:0] phases;
    logic [9:0]  dout;
    logic        valid;

    sequencer core (
        .clk    (control[3]),
        .rst_n  (control[2]),
        .start  (control[1]),
        .comp   (control[0]),
        .phases (phases),
        .dout   (dout),
        .valid  (valid)
    );

    assign phase_low       = phases[31:0];
    assign phase_high_word = {phases[39:32], valid, dout};
endmodule
