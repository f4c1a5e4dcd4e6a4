`timescale 1ns / 1fs

// Settled clock period of the model at POINTS temperatures and supplies, TEMP0 + i TEMP_STEP and VDD0 + i VDD_STEP
module plavon_tb #(
    parameter PARAMS = "model/plavon_tt.params",
    parameter int POINTS = 1,
    parameter real TEMP0 = 27.0,
    parameter real TEMP_STEP = 0.0,
    parameter real VDD0 = 1.2,
    parameter real VDD_STEP = 0.0,
    parameter real LEAK_SCALE = 1.0,
    parameter int EDGES = 16
);

    logic en = 1'b0;
    int   finished = 0;

    initial #1000 en = 1'b1;

    for (genvar i = 0; i < POINTS; i++) begin : point
        localparam real TEMP = TEMP0 + i * TEMP_STEP;
        localparam real VDD = VDD0 + i * VDD_STEP;
        logic clk;
        real  last_edge, period, previous;
        int   count = 0;

        plavon_model #(.PARAMS(PARAMS), .TEMP(TEMP), .VDD(VDD), .LEAK_SCALE(LEAK_SCALE)) dut (.EN(en), .CLK(clk));

        // C2 settles by a quarter a ramp, so the period is final long before the last edge
        always @(posedge clk) begin
            count++;
            previous = period;
            period = $realtime - last_edge;
            last_edge = $realtime;
            if (count == EDGES) begin
                $display("point %0d temp %.3f vdd %.4f period_ns %.6f change_ppm %.4f",
                         i, TEMP, VDD, period, 1e6 * (period - previous) / period);
                finished++;
            end
        end
    end

    initial begin
        wait (finished == POINTS);
        $display("done %0d", POINTS);
        $finish;
    end

endmodule
