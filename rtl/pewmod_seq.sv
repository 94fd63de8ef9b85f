// Wake-up sequencer. EN follows PD through a gate, so the bias and the clock generator start at once.
// Every flop is held in reset while PD is high or the bias has not reported BOK; once released, a
// one-filled shift register clocked by CLK gives two synchroniser stages, N_RST counted clocks of RST,
// and READY one clock after RST falls. RST and READY return asynchronously with PD.
module pewmod_seq #(
    parameter int N_RST = 3
) (
    input  logic CLK,
    input  logic PD,
    input  logic BOK,
    output logic EN,
    output logic RST,
    output logic RSTB,
    output logic READY
);

    localparam int STAGES = 2 + N_RST + 1;

    logic             release_n;
    logic [STAGES-1:0] stage;

    assign EN        = ~PD;
    assign release_n = ~PD & BOK;

    // a shift register rather than a binary count: RST and READY come straight from flops, free of
    // decoding glitches
    always_ff @(posedge CLK or negedge release_n) begin
        if (!release_n) stage <= '0;
        else            stage <= {stage[STAGES-2:0], 1'b1};
    end

    assign RSTB  = stage[STAGES-2];
    assign RST   = ~stage[STAGES-2];
    assign READY = stage[STAGES-1];

endmodule
