// amidcoc gain decoder seen as two vectors: the pins that logic_bench (d_cosim) and logic_reset use

`timescale 1ns / 1ps

// The decoder seen as one input vector and one output vector, the form ngspice's d_cosim reads:
// pins_in = {hpsel, gain[2:0]}, pins_out = {hi, shunt[4:0], tap[5:0]}. On a d_cosim instance line
// each vector is listed from its most significant bit.
module amidcoc_ctrl_pins (
    input  logic [3:0]  pins_in,
    output logic [11:0] pins_out
);

    amidcoc_ctrl u_ctrl (
        .gain (pins_in[2:0]),
        .hpsel(pins_in[3]),
        .tap  (pins_out[5:0]),
        .shunt(pins_out[10:6]),
        .hi   (pins_out[11])
    );

endmodule
