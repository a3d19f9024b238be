module undriven (
    input  wire a,
    output wire y,
    output wire z
);

    wire floating;

    assign y = ~a;
    assign z = a & floating;

endmodule
