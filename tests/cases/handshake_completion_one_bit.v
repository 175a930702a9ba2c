// Test case: the completion joins bit 1 with itself, so ack_out ignores bit 0.
module nelvet_block (
    input  d0_t, d0_f, d1_t, d1_f,  // data in, one rail pair per bit
    input  ack_in,                  // completion of the next stage: 1 once it holds DATA
    output q0_t, q0_f, q1_t, q1_f,  // data out
    output ack_out                  // request to the previous stage: 1 asks for DATA, 0 for NULL
);
    wire ki;        // request from the next stage, ack_in through the Schmitt inverter
    wire done0;     // bit 0 holds DATA (either rail)
    wire done1;     // bit 1 holds DATA (either rail)
    wire done;      // both bits hold DATA; low again once both are NULL

    nelvet__stinv_1 u_ki (.A(ack_in), .Y(ki));

    // Register: each rail passes DATA when the next stage asks for DATA, NULL when it asks for NULL
    nelvet__th22_1 u_reg0_t (.A(d0_t), .B(ki), .Y(q0_t));
    nelvet__th22_1 u_reg0_f (.A(d0_f), .B(ki), .Y(q0_f));
    nelvet__th22_1 u_reg1_t (.A(d1_t), .B(ki), .Y(q1_t));
    nelvet__th22_1 u_reg1_f (.A(d1_f), .B(ki), .Y(q1_f));

    // Completion: TH23W2_1 with B and C tied is A + B, the OR of the two rails, until TH12_1 exists
    nelvet__th23w2_1 u_done0 (.A(q0_t), .B(q0_f), .C(q0_f), .Y(done0));
    nelvet__th23w2_1 u_done1 (.A(q1_t), .B(q1_f), .C(q1_f), .Y(done1));
    nelvet__th22_1 u_done (.A(done1), .B(done1), .Y(done));

    nelvet__inv_1 u_ack (.A(done), .Y(ack_out));
endmodule
