module nelvet_block (ack_in,
    ack_out,
    d0_f,
    d0_t,
    d1_f,
    d1_t,
    q0_f,
    q0_t,
    q1_f,
    q1_t);
 input ack_in;
 output ack_out;
 input d0_f;
 input d0_t;
 input d1_f;
 input d1_t;
 output q0_f;
 output q0_t;
 output q1_f;
 output q1_t;

 wire net1;
 wire _01_;
 wire _04_;
 wire \done[0] ;
 wire \done[1] ;

 nelvet__tap_1 TAP_TAPCELL_ROW_0_1 ();
 nelvet__tap_1 TAP_TAPCELL_ROW_1_2 ();
 nelvet__fill1 FILLER_0_0 ();
 nelvet__fill1 FILLER_1_7 ();
 nelvet__stinv_1 u_ki (.A(ack_in),
    .Y(net1));
 nelvet__th22_1 u_reg0_t (.A(d0_t),
    .B(net1),
    .Y(q0_t));
 nelvet__th22_1 u_reg0_f (.A(d0_f),
    .B(net1),
    .Y(q0_f));
 nelvet__th22_1 u_reg1_t (.A(d1_t),
    .B(net1),
    .Y(q1_t));
 nelvet__th22_1 u_reg1_f (.A(d1_f),
    .B(net1),
    .Y(q1_f));
 nelvet__th23w2_1 u_done0 (.A(q0_t),
    .B(q0_f),
    .C(q0_f),
    .Y(\done[0] ));
 nelvet__th23w2_1 u_done1 (.A(q1_t),
    .B(q1_f),
    .C(q1_f),
    .Y(\done[1] ));
 nelvet__th22_1 u_done (.A(\done[0] ),
    .B(\done[1] ),
    .Y(_01_));
 nelvet__inv_1 u_ack (.A(_01_),
    .Y(_04_));
 assign ack_out = _04_;
endmodule
