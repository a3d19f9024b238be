module parity_compare (
    input  wire [7:0] a,
    input  wire [7:0] b,
    output wire       parity,
    output wire       equal,
    output wire       greater
);

    assign parity = ^{a, b};
    assign equal = a == b;
    assign greater = a > b;

endmodule
