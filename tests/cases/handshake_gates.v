// TH22_1 and TH23W2_1 side by side on shared inputs, for the reference evaluator
module handshake_gates (a, b, c, y22, y23);
    input a, b, c;
    output y22, y23;

    nelvet__th22_1 u_th22 (.A(a), .B(b), .Y(y22));
    nelvet__th23w2_1 u_th23w2 (.A(a), .B(b), .C(c), .Y(y23));
endmodule
