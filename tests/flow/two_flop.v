module two_flop (
    input  wire clk,
    input  wire d,
    input  wire enable,
    output wire q
);

    reg first;
    reg second;

    always @(posedge clk) begin
        first  <= d;
        second <= ~(first & enable);
    end

    assign q = second;

endmodule
