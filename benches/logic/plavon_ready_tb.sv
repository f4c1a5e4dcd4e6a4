`timescale 1ns / 1fs

// Self-checking testbench of plavon_ready, clocked by the oscillator model
module plavon_ready_tb #(
    parameter PARAMS = "model/plavon_tt.params"
);

    localparam int READY_EDGE = 8;
    localparam int HELD_EDGES = 10;
    localparam int CLEARED_EDGES = 3;

    // times in ns, against a model half-period of about 15 us
    localparam realtime SETTLE = 1.0;
    localparam realtime EDGE_TIMEOUT = 100_000.0;
    localparam realtime INTO_PHASE = 5_000.0;
    localparam realtime STOPPED = 50_000.0;
    localparam realtime PULSE = 100.0;

    logic EN, BIASOK, CLK;
    logic READY, READY_FROM_X;

    int failures = 0;
    int unknown_outputs = 0;
    int rising_edges = 0;
    int clock_changes = 0;
    int armed_edges = 0;
    string case_name = "power_up";

    plavon_model #(.PARAMS(PARAMS)) oscillator (.EN(EN), .CLK(CLK));

    // dut powers up with its count at ones, dut_from_x with its count unknown
    plavon_ready dut (.CLK(CLK), .EN(EN), .BIASOK(BIASOK), .READY(READY));
    plavon_ready dut_from_x (.CLK(CLK), .EN(EN), .BIASOK(BIASOK), .READY(READY_FROM_X));

    always @(posedge CLK) rising_edges++;
    always @(CLK) clock_changes++;

    function automatic void fail(string reason);
        failures++;
        $display("FAIL %s: %s, at %0.3f us", case_name, reason, $realtime / 1000.0);
    endfunction

    function automatic void expect_ready(logic expected, string when);
        if (READY !== expected)
            fail($sformatf("READY is %b %s, expected %b", READY, when, expected));
        if (READY_FROM_X !== expected)
            fail($sformatf("READY of dut_from_x is %b %s, expected %b", READY_FROM_X, when, expected));
    endfunction

    function automatic void check_known(logic value, string output_name);
        if ($isunknown(value)) begin
            unknown_outputs++;
            $display("UNKNOWN %s: %s is %b with EN %b and BIASOK %b, at %0.3f us", case_name, output_name, value,
                     EN, BIASOK, $realtime / 1000.0);
        end
    endfunction

    // reset test: READY is read after every CLK edge and every input change
    always @(CLK or EN or BIASOK) begin
        #(SETTLE);
        check_known(READY, "READY");
        check_known(READY_FROM_X, "READY of dut_from_x");
        if (!(EN && BIASOK) && (READY === 1'b1 || READY_FROM_X === 1'b1))
            fail($sformatf("READY high with EN %b and BIASOK %b", EN, BIASOK));
    end

    // READY may rise only on the eighth rising edge since EN and BIASOK were both high
    always @(posedge CLK) if (EN && BIASOK) armed_edges++;
    always @(EN or BIASOK) if (!(EN && BIASOK)) armed_edges = 0;

    always @(posedge READY)
        if (armed_edges != READY_EDGE) fail($sformatf("READY rose with %0d rising edges counted", armed_edges));

    always @(posedge READY_FROM_X)
        if (armed_edges != READY_EDGE)
            fail($sformatf("READY of dut_from_x rose with %0d rising edges counted", armed_edges));

    task automatic wait_rising(string step);
        int edges_before = rising_edges;
        fork
            wait (rising_edges != edges_before);
            #(EDGE_TIMEOUT) fail($sformatf("no rising CLK edge within %0.0f us %s", EDGE_TIMEOUT / 1000.0, step));
        join_any
        disable fork;
        #(SETTLE);
    endtask

    task automatic wait_clock_low(string step);
        fork
            wait (CLK === 1'b0);
            #(EDGE_TIMEOUT) fail($sformatf("CLK still high %0.0f us %s", EDGE_TIMEOUT / 1000.0, step));
        join_any
        disable fork;
    endtask

    // READY on the eighth edge and not before, then held
    task automatic count_to_ready();
        for (int edge_number = 1; edge_number <= READY_EDGE + HELD_EDGES; edge_number++) begin
            wait_rising($sformatf("before edge %0d", edge_number));
            expect_ready(edge_number >= READY_EDGE, $sformatf("after rising edge %0d", edge_number));
        end
    endtask

    // READY must be low one settling delay after the input falls, with no CLK edge in between
    task automatic expect_cleared(string input_name);
        int changes_before = clock_changes;
        #(SETTLE);
        expect_ready(1'b0, $sformatf("%0.0f ns after %s fell", SETTLE, input_name));
        if (clock_changes != changes_before)
            fail($sformatf("CLK moved within %0.0f ns of %s falling", SETTLE, input_name));
    endtask

    task automatic expect_held_low(int edges);
        for (int edge_number = 1; edge_number <= edges; edge_number++) begin
            wait_rising("while cleared");
            expect_ready(1'b0, $sformatf("after rising edge %0d while cleared", edge_number));
        end
    endtask

    initial begin
        // EN tied high, BIASOK low, counts preset while the clear is held
        // The counts are forced before the clear rises and released after it, so no clear edge resets them.
        // They keep ones and X until the next CLK edge, which a register in silicon would not, and READY
        // must be low all the same.
        force dut.count = '1;
        force dut_from_x.count = 'x;
        BIASOK = 1'b0;

        // EN rises 1 ns after time zero. If the model cannot read its parameter file, $fatal takes effect
        // only at the end of the time step, and with EN already high the model's ramp loop would spin in
        // zero time and never let that step end.
        #(SETTLE);
        EN = 1'b1;
        #(SETTLE);
        release dut.count;
        release dut_from_x.count;
        expect_ready(1'b0, "at power-up with BIASOK low");
        expect_held_low(CLEARED_EDGES);
        #(INTO_PHASE);

        case_name = "ready_eighth_edge";
        BIASOK = 1'b1;
        count_to_ready();

        case_name = "enable_fall_clk_high";
        wait_rising("before EN falls");
        #(INTO_PHASE);
        if (CLK !== 1'b1) fail("CLK is not high when EN falls");
        EN = 1'b0;
        expect_cleared("EN");
        wait_clock_low("after EN fell");
        #(STOPPED);
        expect_ready(1'b0, "with the clock stopped");

        case_name = "rearm_after_enable_clk_high";
        EN = 1'b1;
        count_to_ready();

        case_name = "enable_fall_clk_low";
        wait_rising("before EN falls");
        wait_clock_low("before EN falls");
        #(INTO_PHASE);
        if (CLK !== 1'b0) fail("CLK is not low when EN falls");
        EN = 1'b0;
        expect_cleared("EN");
        #(STOPPED);
        expect_ready(1'b0, "with the clock stopped");

        case_name = "rearm_after_enable_clk_low";
        EN = 1'b1;
        count_to_ready();

        case_name = "biasok_fall";
        wait_rising("before BIASOK falls");
        #(INTO_PHASE);
        BIASOK = 1'b0;
        expect_cleared("BIASOK");
        expect_held_low(CLEARED_EDGES);
        #(INTO_PHASE);

        case_name = "rearm_after_biasok";
        BIASOK = 1'b1;
        count_to_ready();

        // a clear between two edges restarts the count
        case_name = "biasok_pulse";
        wait_rising("before the BIASOK pulse");
        #(INTO_PHASE);
        BIASOK = 1'b0;
        expect_cleared("BIASOK");
        #(PULSE - SETTLE);
        BIASOK = 1'b1;
        count_to_ready();

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("plavon_ready_tb done");
        $finish(0);
    end

endmodule
