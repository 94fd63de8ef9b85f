// The whole real-number model (model/pewmod.sv) as the bench's device under test, with the ports of
// seq_dut. EN, RST and RSTB are read from the model's sequencer and READY from its port. The model's
// parameters come as plusargs (pewmod/logic_bench.py passes the nominal set with +ideal).
//
// BOK: the bench drives it in place of the model's bias. One force, made once at time zero with a net
// on its right-hand side, holds the model's BOK to that net for the whole run: Icarus takes this form
// cleanly, where a force repeated in an always block, or one whose right-hand side is a variable or a
// part-select, is evaluated only once (its 'sorry').
//
// The macro: its bias is clamped off while EN is low, so BOK is low in power-down, falls with EN (as
// the model's bias) and rises only after the bias has started, microseconds after EN. The sequencer's
// clock is CLK gated by EN, so PD falling while CLK is high is a clock edge at that instant; BOK is
// still low then, the flops are held in reset, and that edge is not counted. (A PD pulse shorter than
// the bias takes to drop BOK would put the release on that edge: the flops may count it or not, the
// extra clock that the architecture allows for a metastable first edge.) Here the model's BOK is the
// bench's BOK while EN has been high for BIAS_START_NS, and low otherwise, so the release always
// follows EN's edge, as in the macro. BIAS_START_NS is shorter than the bench's shortest BOK delay
// after PD (2 ns), and no CLK rise of its cases falls within it of a PD release, so the bench's own
// count of edges holds. With the bench's BOK passed straight on, 26 cases that release with CLK and
// BOK high counted the gated edge (READY at the fifth clock, 179 failed checks).
`timescale 1ns / 1ps

module model_dut (
    input  logic CLK,
    input  logic PD,
    input  logic BOK,
    output logic EN,
    output logic RST,
    output logic RSTB,
    output logic READY
);

    localparam real BIAS_START_NS = 1.0;

    logic BS;
    logic bias_started;
    wire  bias_ok;

    // inputs at rest, references at +-0.3 V
    pewmod_model model (.CLK, .PD, .INP(0.0), .INN(0.0), .REFP(0.3), .REFN(-0.3), .VCM(0.0), .BS, .READY);

    // rises BIAS_START_NS after EN, falls with it; unknown while EN is unknown
    assign #(BIAS_START_NS, 0) bias_started = model.EN;

    // An unknown BOK stays unknown: while the supply ramps PD, EN and BOK are unknown, and the flops'
    // reset then has an edge when they first reach a level, as in seq_dut.
    assign bias_ok = BOK & bias_started;

    initial force model.BOK = bias_ok;

    assign EN   = model.EN;
    assign RST  = model.RST;
    assign RSTB = model.RSTB;

    // as in seq_dut: stands in for the supply coming up
    logic [31:0] power_up_value;
    wire  [$bits(model.sequencer.stage)-1:0] power_up_net = power_up_value[$bits(model.sequencer.stage)-1:0];

    task power_up_state(input logic [31:0] state);
        power_up_value = state;
        force model.sequencer.stage = power_up_net;
        #0.001;
        release model.sequencer.stage;
    endtask

endmodule
