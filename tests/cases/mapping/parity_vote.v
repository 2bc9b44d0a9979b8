// Odd-parity code of a nibble and a bitwise two-of-three vote, for the Yosys mapping check

module parity_vote (
    input  [3:0] data,
    input  [3:0] copy_a,
    input  [3:0] copy_b,
    input  [3:0] copy_c,
    output [4:0] code,
    output [3:0] voted,
    output       disagree
);

    // data bits go out unchanged next to their parity bit
    assign code = {~^data, data};

    assign voted = (copy_a & copy_b) | (copy_b & copy_c) | (copy_a & copy_c);

    assign disagree = |((copy_a ^ copy_b) | (copy_b ^ copy_c));

endmodule
