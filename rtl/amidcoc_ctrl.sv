// amidcoc gain decoder

module amidcoc_ctrl (
    input  logic [2:0] gain,
    input  logic       hpsel,
    output logic [5:0] tap,
    output logic [4:0] shunt,
    output logic       hi
);

    // codes 6 and 7 fall back to 30 dB
    logic [2:0] step;
    assign step = (gain > 3'd5) ? 3'd5 : gain;

    // one-hot tap, shared by the gain and injection strings
    always_comb begin
        tap = '0;
        tap[step] = 1'b1;
    end

    // one-hot shunt, none at 30 dB
    always_comb begin
        shunt = '0;
        if (step < 3'd5)
            shunt[step] = 1'b1;
    end

    assign hi = hpsel;

endmodule
