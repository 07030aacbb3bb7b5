// Stand-in model for the block generator's tests, until the drawn cell's model lands
module stiltra_sc8__inv_2 (Y, A);
    output Y;
    input A;
    assign Y = ~A;
endmodule
