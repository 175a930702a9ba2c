// A model whose output is never driven, so Icarus gives z after every step
module nelvet__th22_1 (A, B, Y);
    input A;
    input B;
    output Y;
endmodule
