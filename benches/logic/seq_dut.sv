// Sequencer as the bench's device under test. A wrapper of the whole model keeps these ports and
// reaches BOK and the sequencer's outputs inside it.
module seq_dut (
    input  logic CLK,
    input  logic PD,
    input  logic BOK,
    output logic EN,
    output logic RST,
    output logic RSTB,
    output logic READY
);

    pewmod_seq sequencer (.CLK, .PD, .BOK, .EN, .RST, .RSTB, .READY);

    // Flop state at power-up. A forced variable keeps its value after release until the flops are
    // next written, so this only stands in for the supply coming up: call it while PD and BOK are
    // unknown, so that their first defined level is an edge of the flops' reset. The force takes a
    // whole net of the flops' width: Icarus evaluates any other right-hand side only once, with a
    // warning.
    logic [31:0] power_up_value;
    wire  [$bits(sequencer.stage)-1:0] power_up_net = power_up_value[$bits(sequencer.stage)-1:0];

    task power_up_state(input logic [31:0] state);
        power_up_value = state;
        force sequencer.stage = power_up_net;
        #0.001;
        release sequencer.stage;
    endtask

endmodule
