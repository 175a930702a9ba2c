// An AND gate under the C-element's name: it drops Y as soon as one input falls
module nelvet__th22_1 (A, B, Y);
    input A;
    input B;
    output Y;
    assign Y = A & B;
endmodule
