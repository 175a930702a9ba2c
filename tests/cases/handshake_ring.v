// With enable low, TH23W2_1 wired as A + B and an inverter make a ring oscillator
module handshake_ring (enable, y);
    input enable;
    output y;
    wire back;

    nelvet__th23w2_1 u_or (.A(enable), .B(back), .C(back), .Y(y));
    nelvet__inv_1 u_inv (.A(y), .Y(back));
endmodule
