// amidcoc gain decoder reset bench, around benches/amidcoc_ctrl_pins.sv

`timescale 1ns / 1ps

// Every pin starts unknown; the bench then drives all 16 codes of {hpsel, gain} and counts the
// output bits still x or z after each. It prints unknown_outputs, the total over the 16 codes.
module logic_reset;

    logic [3:0]  pins_in;
    logic [11:0] pins_out;
    int          unknown;
    int          here;

    amidcoc_ctrl_pins dut (.pins_in(pins_in), .pins_out(pins_out));

    initial begin
        pins_in = 'x;
        unknown = 0;
        #10;
        $display("code x: pins_out %b", pins_out);
        for (int code = 0; code < 16; code++) begin
            pins_in = code[3:0];
            #10;
            here = 0;
            for (int b = 0; b < 12; b++)
                if (pins_out[b] !== 1'b0 && pins_out[b] !== 1'b1)
                    here++;
            unknown += here;
            $display("code %0d: hpsel %b gain %0d, pins_out %b, %0d unknown", code, pins_in[3],
                     pins_in[2:0], pins_out, here);
        end
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
