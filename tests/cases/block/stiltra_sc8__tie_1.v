// Stand-in model for the block generator's tests, until the drawn cell's model lands
module stiltra_sc8__tie_1 (HI, LO);
    output HI;
    output LO;
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
