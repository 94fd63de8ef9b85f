// The whole real-number model (model/pewmod.sv) as the bench's device under test, with the ports of
// seq_dut. EN, RST and RSTB are read from the model's sequencer and READY from its port. The model's
// parameters come as plusargs (pewmod/logic_bench.py passes the nominal set with +ideal).
//
// BOK: the bench drives it in place of the model's bias. One force, made once at time zero with a net
// on its right-hand side, holds the model's BOK to that net for the whole run: Icarus takes this form
// cleanly, where a force repeated in an always block with a changing right-hand side is refused.
//
// In the macro the bias is clamped off while EN is low, so BOK is low in power-down, falls with EN and
// rises only after the bias has started, some microseconds after EN. The sequencer's clock is CLK
// gated by EN, so PD falling while CLK is high is a clock edge at that instant; in the macro BOK is
// still low then and the flops are held in reset, so that edge is never counted. Here the bench's BOK
// reaches the model only while EN has been high for BIAS_START_NS, so the release always follows EN
// and that edge keeps its place ahead of it, as in the macro. BIAS_START_NS is shorter than every BOK
// delay of the bench, so the bench's own count of edges still holds.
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
