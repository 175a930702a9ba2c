// A model that Icarus cannot compile: the always block has no end
module nelvet__th22_1 (A, B, Y);
    input A;
    input B;
    output Y;
    reg state;
    always @(A or B) begin
        state = A;
    assign Y = state;
endmodule
