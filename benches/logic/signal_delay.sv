`timescale 1ns/1ps

// Level shifter stand-in: an inertial delay with its own rise and fall times
module signal_delay #(
    parameter real RISE_NS = 40.0,
    parameter real FALL_NS = 30.0
) (
    input  logic in,
    output logic out
);

    assign #(RISE_NS, FALL_NS) out = in;

endmodule
