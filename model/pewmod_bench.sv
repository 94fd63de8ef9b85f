// Testbench around pewmod_model: CLK and PD as the transistor benches drive them, a DC or sine input,
// the decisions after READY written to a file, and power-down and wake-up watched throughout.
`timescale 1ns / 1ps

module pewmod_bench;

    localparam real PI = 3.141592653589793;
    localparam real PD_RELEASE_NS = 10000.0;
    localparam int  WAKE_LIMIT_CLOCKS = 64;
    localparam int  PD_TAIL_CLOCKS = 4;

    logic   CLK = 1'b0;
    logic   PD;
    real    INP, INN, REFP, REFN, VCM;
    logic   BS, READY;

    real    fclk_hz, vdd, vref_v, period_ns, level, amplitude_v, frequency_hz;
    string  stimulus, bits_path;
    int     decisions, recorded, bits_file, ready_clocks, pd_high_edges, clocks_after_release;
    real    v1_peak, v2_peak, ready_ns;
    logic   counting_ready = 1'b0;

    pewmod_model dut (.CLK(CLK), .PD(PD), .INP(INP), .INN(INN), .REFP(REFP), .REFN(REFN), .VCM(VCM),
                      .BS(BS), .READY(READY));

    function real number(input string name);
        string text;
        real   value;
        if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "pewmod_bench: +%s is missing", name);
        if ($sscanf(text, "%g", value) != 1) $fatal(1, "pewmod_bench: +%s is not a number: %s", name, text);
        return value;
    endfunction

    function real differential(input realtime now_ns);
        if (stimulus == "dc") return level * vref_v;
        return amplitude_v * $sin(2.0 * PI * frequency_hz * now_ns * 1.0e-9);
    endfunction

    // inputs change at clock edges only; the model samples a gate delay later
    task drive_input();
        real value;
        value = differential($realtime);
        INP = VCM + value / 2.0;
        INN = VCM - value / 2.0;
    endtask

    function real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    initial begin
        fclk_hz = number("fclk_hz");
        vdd = number("vdd");
        vref_v = number("vref_v");
        if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "pewmod_bench: +stimulus is missing");
        if (stimulus == "dc") begin
            level = number("level");
        end else if (stimulus == "sine") begin
            amplitude_v = vref_v * 10.0 ** (number("amplitude_dbfs") / 20.0);
            frequency_hz = number("frequency_hz");
        end else begin
            $fatal(1, "pewmod_bench: +stimulus must be dc or sine, not %s", stimulus);
        end
        if (!$value$plusargs("decisions=%d", decisions) || decisions < 1)
            $fatal(1, "pewmod_bench: +decisions is missing or not positive");
        if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "pewmod_bench: +bits is missing");
        bits_file = $fopen(bits_path, "w");
        if (bits_file == 0) $fatal(1, "pewmod_bench: cannot write %s", bits_path);

        period_ns = 1.0e9 / fclk_hz;
        VCM = vdd / 2.0;
        REFP = VCM + vref_v / 2.0;
        REFN = VCM - vref_v / 2.0;
        drive_input();
        recorded = 0;
        pd_high_edges = 0;
        ready_clocks = 0;
        clocks_after_release = 0;
        v1_peak = 0.0;
        v2_peak = 0.0;
    end

    // CLK as the transistor benches: first rise a quarter period in
    initial begin
        #(period_ns / 4.0);
        forever begin
            CLK = 1'b1;
            drive_input();
            #(period_ns / 2.0);
            CLK = 1'b0;
            drive_input();
            #(period_ns / 2.0);
        end
    end

    // PD is unknown for the first nanosecond, as at power-up, so that the sequencer's asynchronous
    // reset sees an edge after every process has started
    initial begin
        PD = 1'bx;
        #1 PD = 1'b1;
        #(PD_RELEASE_NS - 1.0) PD = 1'b0;
    end

    // power-down: BS and READY low at every clock edge
    always @(CLK) if (PD && (BS !== 1'b0 || READY !== 1'b0)) pd_high_edges++;

    // wake-up: clocks from BOK to READY
    always @(posedge dut.BOK) counting_ready = 1'b1;

    always @(posedge CLK) begin
        if (!PD && !READY) begin
            clocks_after_release++;
            if (clocks_after_release > WAKE_LIMIT_CLOCKS)
                $fatal(1, "pewmod_bench: READY has not risen %0d clocks after PD fell", WAKE_LIMIT_CLOCKS);
        end
        if (counting_ready) ready_clocks++;
    end

    always @(posedge READY) begin
        counting_ready = 1'b0;
        ready_ns = $realtime;
    end

    // One decision a clock at CLK's fall, the end of phi1: the comparator decided at phi1's start, so
    // the first decision recorded is the one made at the CLK rise that raised READY.
    always @(negedge CLK) begin
        if (READY && !PD && recorded < decisions) begin
            if (BS !== 1'b0 && BS !== 1'b1) $fatal(1, "pewmod_bench: BS is unknown at decision %0d", recorded);
            $fwrite(bits_file, "%0d", BS);
            recorded++;
            if (recorded % 64 == 0 || recorded == decisions) $fwrite(bits_file, "\n");
            if (magnitude(dut.v1) > v1_peak) v1_peak = magnitude(dut.v1);
            if (magnitude(dut.v2) > v2_peak) v2_peak = magnitude(dut.v2);
            if (recorded == decisions) finish();
        end
    end

    task finish();
        $fclose(bits_file);
        #(period_ns / 8.0) PD = 1'b1;
        repeat (PD_TAIL_CLOCKS) @(posedge CLK);
        $display("decisions = %0d", recorded);
        $display("ready_clocks = %0d", ready_clocks);
        $display("wake_us = %.4f", (ready_ns - PD_RELEASE_NS) * 1.0e-3);
        $display("pd_high_edges = %0d", pd_high_edges);
        $display("v1_peak_v = %.6f", v1_peak);
        $display("v2_peak_v = %.6f", v2_peak);
        $display("end of run");
        $finish;
    endtask

endmodule
