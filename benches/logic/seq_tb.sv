// Self-checking bench of the wake-up sequencer: a list of cases over the DUT wrapper, a reference
// count checked after every event, and a reset test that counts unknown outputs after reset. The last
// lines are the summary that pewmod/logic_bench.py reads.
`timescale 1ns / 1ps

`ifndef DUT
`define DUT seq_dut
`endif

module seq_tb;

    // two synchroniser stages, N_RST clocks of RST, READY one clock after RST falls
    localparam int N_RST = 3;
    localparam int READY_CLOCKS = 2 + N_RST + 1;

    localparam realtime HALF_PERIOD = 3906.25;  // 128 kHz
    localparam realtime PERIOD = 2 * HALF_PERIOD;
    localparam realtime SETTLE = 0.01;
    localparam realtime TIME_LIMIT = 50e6;
    localparam int PRINT_LIMIT = 40;

    logic CLK, PD, BOK;
    logic EN, RST, RSTB, READY;
    logic clock_enable = 0;

    `DUT dut (.CLK, .PD, .BOK, .EN, .RST, .RSTB, .READY);

    // Clock on a fixed grid of half periods; stopping it keeps its level. Every input is driven by
    // nonblocking assignment, so a check that falls on the same instant reads the old inputs and the
    // old outputs together.
    always #(HALF_PERIOD) if (clock_enable) CLK <= ~CLK;

    // ---- checker ------------------------------------------------------------------------------

    string case_name = "";
    int cases = 0;
    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;
    bit after_reset = 0;

    task automatic check(input string what, input logic condition);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            if (failures <= PRINT_LIMIT) $display("FAIL %s: %s at %0.3f ns", case_name, what, $realtime);
        end
    endtask

    task automatic check_known(input string where);
        logic outputs[4];
        string names[4];
        outputs = '{EN, RST, RSTB, READY};
        names = '{"EN", "RST", "RSTB", "READY"};
        foreach (outputs[index]) begin
            checks++;
            if ($isunknown(outputs[index])) begin
                unknown_outputs++;
                if (unknown_outputs <= PRINT_LIMIT)
                    $display("UNKNOWN %s: %s is %b %s at %0.3f ns", case_name, names[index], outputs[index], where,
                             $realtime);
            end
        end
    endtask

    task automatic check_held(input string where);
        check_known(where);
        check({"READY low ", where}, READY === 1'b0);
        check({"RST high ", where}, RST === 1'b1);
        check({"RSTB low ", where}, RSTB === 1'b0);
    endtask

    // reference count: clock edges since the later of PD falling and BOK rising
    wire hold = PD !== 1'b0 || BOK !== 1'b1;
    int reference_count = 0;

    always @(posedge CLK or posedge hold) begin
        if (hold) reference_count <= 0;
        else if (reference_count < READY_CLOCKS) reference_count <= reference_count + 1;
    end

    // after every event once reset: outputs known, complementary, and as the reference count says
    always @(CLK or PD or BOK or EN or RST or RSTB or READY) begin
        #(SETTLE);
        if (after_reset) begin
            check_known("after an event");
            check("EN = not PD", EN === ~PD);
            check("RST = not RSTB", RST === ~RSTB);
            check("READY as counted", READY === (reference_count >= READY_CLOCKS));
            check("RST as counted", RST === (reference_count < READY_CLOCKS - 1));
        end
    end

    // ---- stimulus helpers ---------------------------------------------------------------------

    task automatic begin_case(input string name);
        case_name = name;
        cases++;
    endtask

    task automatic start_clock();
        if (CLK !== 1'b1) CLK <= 1'b0;
        clock_enable = 1;
    endtask

    // power-down as the bias gives it: BOK falls shortly after PD
    task automatic power_down();
        PD <= 1'b1;
        #(SETTLE);
        check_held("at PD");
        check("EN low at PD", EN === 1'b0);
        #100 BOK <= 1'b0;
        repeat (2) @(posedge CLK);
        #(SETTLE) check_held("in power-down");
    endtask

    // PD falls at an offset after a clock edge and BOK follows after bias_delay
    task automatic release_power_down(input realtime offset, input realtime bias_delay);
        @(posedge CLK);
        #(offset) PD <= 1'b0;
        #(SETTLE);
        check("EN high at once", EN === 1'b1);
        check_held("before BOK");
        #(bias_delay - SETTLE) BOK <= 1'b1;
    endtask

    // clock edges from now until READY: exactly READY_CLOCKS, RST falling one edge before
    task automatic expect_ready(input string from);
        int edges;
        edges = 0;
        while (edges < READY_CLOCKS + 3) begin
            @(posedge CLK);
            edges++;
            #(SETTLE);
            if (edges < READY_CLOCKS - 1) check_held({"during the count from ", from});
            else if (edges == READY_CLOCKS - 1) begin
                check({"RST falls ", from}, RST === 1'b0 && RSTB === 1'b1);
                check({"READY still low ", from}, READY === 1'b0);
            end
            if (READY === 1'b1) break;
        end
        check($sformatf("READY %0d clocks after %s (%0d)", READY_CLOCKS, from, edges), edges == READY_CLOCKS);
        check({"RST low with READY ", from}, RST === 1'b0);
    endtask

    // ---- cases --------------------------------------------------------------------------------

    // The supply ramps with PD low: every input is unknown until the supply rises, then BOK is low
    // until the bias starts. The flops start in the given state.
    task automatic supply_ramp(input string name, input logic [31:0] state, input bit bias_first);
        begin_case(name);
        after_reset = 0;
        clock_enable = 0;
        CLK <= 1'bx;
        PD <= 1'bx;
        BOK <= 1'bx;
        dut.power_up_state(state);
        #1000;

        if (bias_first) begin
            BOK <= 1'b0;
            #500 PD <= 1'b0;
        end else begin
            PD <= 1'b0;
            #500 BOK <= 1'b0;
        end
        #(SETTLE);
        after_reset = 1;
        check_held("as the supply ramps");
        start_clock();

        repeat (3) @(posedge CLK);
        #(HALF_PERIOD / 2) check_held("on the ramp");
        #(HALF_PERIOD / 3) BOK <= 1'b1;
        expect_ready("BOK after the ramp");
        #(HALF_PERIOD);
    endtask

    // wake-up from power-down, BOK bias_delay after PD falls (late: after some clock edges)
    task automatic wake(input string name, input realtime offset, input realtime bias_delay);
        begin_case(name);
        power_down();
        release_power_down(offset, bias_delay);
        expect_ready("BOK");
        repeat (2) @(posedge CLK);
        #(SETTLE) check("READY stays high", READY === 1'b1);
    endtask

    // BOK rising while PD is still high starts nothing
    task automatic bias_during_power_down();
        begin_case("BOK high in power-down");
        power_down();
        #(HALF_PERIOD / 5) BOK <= 1'b1;
        repeat (READY_CLOCKS + 2) @(posedge CLK);
        #(SETTLE) check_held("with BOK high in power-down");
        #(HALF_PERIOD / 4) PD <= 1'b0;
        expect_ready("PD with BOK already high");
    endtask

    // PD asserted offset after clock edge 'edge_index' of the count; at edge 0, half the offset after
    // BOK, before the first edge
    task automatic power_down_in_count(input int edge_index, input realtime offset, input bit long_pulse);
        begin_case($sformatf("PD at edge %0d + %0.2f ns, %s pulse", edge_index, offset, long_pulse ? "long" : "short"));
        power_down();
        release_power_down(HALF_PERIOD / 3, 1000);
        if (edge_index > 0) begin
            repeat (edge_index) @(posedge CLK);
            #(offset) PD <= 1'b1;
        end else begin
            #(offset / 2) PD <= 1'b1;
        end
        #(SETTLE);
        check_held("at once after PD");
        check("EN low at once", EN === 1'b0);

        if (long_pulse) begin
            #100 BOK <= 1'b0;
            #(3 * HALF_PERIOD - 100) PD <= 1'b0;
            #2000 BOK <= 1'b1;
            expect_ready("BOK after a long PD pulse");
        end else begin
            #50 PD <= 1'b0;
            expect_ready("the end of a short PD pulse");
        end
    endtask

    // BOK pulses low for width, offset after edge 'edge_index' of the count
    task automatic bias_glitch_in_count(input int edge_index, input realtime offset, input realtime width);
        begin_case($sformatf("BOK low at edge %0d + %0.2f ns for %0.2f ns", edge_index, offset, width));
        power_down();
        release_power_down(HALF_PERIOD / 3, 1000);
        repeat (edge_index) @(posedge CLK);
        #(offset) BOK <= 1'b0;
        #(SETTLE) check_held("at once after BOK falls");
        #(width - SETTLE) BOK <= 1'b1;
        expect_ready("BOK's return");
    endtask

    // CLK stopped after edge 'edge_index' of the count, high or low, for many periods; optionally PD is
    // pulsed while it stands
    task automatic clock_stop_in_count(input int edge_index, input bit stop_high, input bit pulse_power_down);
        int edges;
        logic rst_before;
        begin_case($sformatf("CLK stopped %s after edge %0d%s", stop_high ? "high" : "low", edge_index,
                             pulse_power_down ? ", PD pulsed" : ""));
        power_down();
        release_power_down(HALF_PERIOD / 3, 1000);
        repeat (edge_index) @(posedge CLK);
        if (!stop_high) @(negedge CLK);
        #(HALF_PERIOD / 2) clock_enable = 0;
        #(SETTLE) rst_before = RST;

        for (int step = 0; step < 10; step++) begin
            #(PERIOD);
            check("no READY while CLK stands", READY === 1'b0);
            check("RST unchanged while CLK stands", RST === rst_before);
            check_known("while CLK stands");
        end
        if (pulse_power_down) begin
            PD <= 1'b1;
            #(SETTLE) check_held("PD while CLK stands");
            #(HALF_PERIOD) PD <= 1'b0;
            edges = 0;
        end else begin
            edges = edge_index;
        end

        #(HALF_PERIOD / 7) clock_enable = 1;
        while (edges < READY_CLOCKS + 3) begin
            @(posedge CLK);
            edges++;
            #(SETTLE);
            if (READY === 1'b1) break;
        end
        check($sformatf("READY %0d counted clocks after release (%0d)", READY_CLOCKS, edges), edges == READY_CLOCKS);
    endtask

    // ---- case list ----------------------------------------------------------------------------

    realtime offsets[5] = '{0.0, 1.0, HALF_PERIOD / 2, HALF_PERIOD, 3 * HALF_PERIOD / 2};

    initial begin
        supply_ramp("supply ramp, flops unknown, BOK low first", 32'hxxxxxxxx, 1);
        supply_ramp("supply ramp, flops unknown, PD low first", 32'hxxxxxxxx, 0);
        supply_ramp("supply ramp, flops all one", 32'hffffffff, 1);
        supply_ramp("supply ramp, flops alternating", 32'h55555555, 0);

        wake("wake, BOK in the first clock", HALF_PERIOD / 3, 1000);
        wake("wake, BOK at 8.7 us", 2 * HALF_PERIOD / 3, 8700);
        wake("wake, BOK late", HALF_PERIOD / 5, 4.3 * PERIOD);
        wake("wake, release just after an edge", 1.0, 2.0);
        wake("wake, release with CLK low", 1.2 * HALF_PERIOD, 100);
        bias_during_power_down();

        for (int edge_index = 0; edge_index <= READY_CLOCKS + 1; edge_index++)
            foreach (offsets[index]) begin
                power_down_in_count(edge_index, offsets[index], 0);
                power_down_in_count(edge_index, offsets[index], 1);
            end

        for (int edge_index = 0; edge_index <= READY_CLOCKS; edge_index++) begin
            bias_glitch_in_count(edge_index, HALF_PERIOD / 2, 1.0);
            bias_glitch_in_count(edge_index, 3 * HALF_PERIOD / 2, 200.0);
        end

        for (int edge_index = 1; edge_index < READY_CLOCKS; edge_index++) begin
            clock_stop_in_count(edge_index, 1, 0);
            clock_stop_in_count(edge_index, 0, 0);
        end
        clock_stop_in_count(2, 1, 1);
        clock_stop_in_count(4, 0, 1);

        $display("summary cases = %0d", cases);
        $display("summary checks = %0d", checks);
        $display("summary failures = %0d", failures);
        $display("summary unknown_outputs = %0d", unknown_outputs);
        $display("summary end");
        $finish;
    end

    initial begin
        #(TIME_LIMIT);
        $display("bench stopped at its time limit in case %s", case_name);
        $finish;
    end

endmodule
