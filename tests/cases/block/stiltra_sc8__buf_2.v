// Stand-in model for the block generator's tests, until the drawn cell's model lands
module stiltra_sc8__buf_2 (X, A);
    output X;
    input A;
    assign X = A;
endmodule
