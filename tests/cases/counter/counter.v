// A 4-bit counter with enable, behind one level of hierarchy
module count_reg #(parameter WIDTH = 4) (
    input clk,
    input en,
    output reg [WIDTH-1:0] count
);
    always @(posedge clk)
        if (en)
            count <= count + 1'b1;
endmodule

module counter (
    input clk,
    input en,
    output [3:0] count,
    output carry
);
    count_reg u (.clk(clk), .en(en), .count(count));

    assign carry = en & (&count);
endmodule
