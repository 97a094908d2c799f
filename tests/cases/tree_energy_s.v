// Test case of tests/test_block.py: a routed 2-input xor2s_1 tree, each node with its twin, and an xor2tg_1 of
// another tree on the same inputs, whose pins the xor2s_1 tree's energy must leave out
module parity (s, sn, x0, x1, xn0, xn1);
 output s;
 output sn;
 input x0;
 input x1;
 input xn0;
 input xn1;
 wire s_y_l1_0;
 wire s_yn_l1_0;
 wire y_l1_0;

 xor2tg_1 xor_l1_0 (.a(x0), .an(xn0), .b(x1), .bn(xn1), .y(y_l1_0));
 inv_1 inv_pn_l1_0 (.A(y_l1_0));
 xor2s_1 s_xor_l1_0 (.a(x0), .an(xn0), .b(x1), .bn(xn1), .y(s_y_l1_0));
 xor2s_1 s_xorn_l1_0 (.a(xn0), .an(x0), .b(x1), .bn(xn1), .y(s_yn_l1_0));
 buf_2 s_buf_s_l1_0 (.A(s_y_l1_0), .X(s));
 buf_2 s_buf_sn_l1_0 (.A(s_yn_l1_0), .X(sn));
 tap_1 TAP_TAPCELL_ROW_0_0 ();
endmodule
