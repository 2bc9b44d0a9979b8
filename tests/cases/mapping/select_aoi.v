// Word select and and-or-invert, so the mapping check can pick mux2_2 and a221oi_1

module select_aoi (
    input  [3:0] first,
    input  [3:0] second,
    input        pick,
    input  [3:0] left,
    input  [3:0] right,
    input  [3:0] upper,
    input  [3:0] lower,
    input  [3:0] clear,
    output [3:0] chosen,
    output [3:0] blocked
);

    assign chosen = pick ? second : first;

    assign blocked = ~((left & right) | (upper & lower) | clear);

endmodule
