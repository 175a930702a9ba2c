// A plain C-element, written apart from char/verilog_model.py
module nelvet__th22_1 (A, B, Y);
    input A;
    input B;
    output reg Y;
    always @(A or B)
        if (A & B)
            Y = 1'b1;
        else if (!A & !B)
            Y = 1'b0;
endmodule
