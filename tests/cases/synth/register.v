module register (
    input  wire       clock,
    input  wire [3:0] data,
    output reg        parity
);

    always @(posedge clock)
        parity <= ^data;

endmodule
