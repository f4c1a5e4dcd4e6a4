// READY flag of the Plavon clock. READY rises on the eighth rising CLK edge once EN and BIASOK are
// both high, by which time C2 has settled and the period is final. EN or BIASOK low clears the count at
// once, asynchronously, and holds READY low, so READY is low from power-up whatever the registers hold.
// CLK only clocks the count and is never gated.
module plavon_ready (
    input  logic CLK,
    input  logic EN,
    input  logic BIASOK,
    output logic READY
);

    logic       clear;
    logic [3:0] count;

    assign clear = ~(EN & BIASOK);

    // counts edges 1 to 8 and holds at 8
    always_ff @(posedge CLK or posedge clear)
        if (clear)
            count <= 4'd0;
        else if (!count[3])
            count <= count + 4'd1;

    // The clear also gates READY, because simulation resets the count only on the clear's rising edge. A count
    // that holds ones or X while the clear is already high would otherwise drive READY until the next CLK edge.
    assign READY = count[3] & ~clear;

endmodule
