// Three inverters in a row: from unknown nets, each round of the evaluator settles one more
module handshake_chain (a, y);
    input a;
    output y;
    wire n1, n2;

    nelvet__inv_1 u_first (.A(a), .Y(n1));
    nelvet__inv_1 u_second (.A(n1), .Y(n2));
    nelvet__inv_1 u_third (.A(n2), .Y(y));
endmodule
