// Written by OpenROAD's write_verilog in block/flow.tcl, after fill, for the 3-input netlist of python -m ovrail.block --width 3
module parity (p,
    pn,
    q,
    qn,
    x0,
    x1,
    x2,
    xn0,
    xn1,
    xn2,
    VGND,
    VPWR);
 output p;
 output pn;
 output q;
 output qn;
 input x0;
 input x1;
 input x2;
 input xn0;
 input xn1;
 input xn2;
 inout VGND;
 inout VPWR;

 wire b_l1_0;
 wire bn_l1_0;
 wire p_l2_0;
 wire pn_l2_0;
 wire pn_r_l1_0;
 wire pn_r_l2_0;
 wire pn_rn_l1_0;
 wire pn_rn_l2_0;
 wire pn_y_l1_0;
 wire pn_y_l2_0;
 wire spare_hi;
 wire spare_lo;
 wire y_l1_0;
 wire y_l2_0;

 decap_4 FILLER_0_0 ();
 decap_4 FILLER_0_103 ();
 decap_4 FILLER_0_107 ();
 decap_4 FILLER_0_111 ();
 decap_4 FILLER_0_115 ();
 fill_1 FILLER_0_119 ();
 decap_4 FILLER_0_12 ();
 decap_4 FILLER_0_16 ();
 decap_4 FILLER_0_20 ();
 decap_4 FILLER_0_24 ();
 fill_2 FILLER_0_28 ();
 decap_4 FILLER_0_31 ();
 fill_2 FILLER_0_35 ();
 decap_4 FILLER_0_4 ();
 decap_4 FILLER_0_45 ();
 fill_2 FILLER_0_49 ();
 fill_1 FILLER_0_51 ();
 fill_2 FILLER_0_72 ();
 fill_1 FILLER_0_74 ();
 decap_4 FILLER_0_8 ();
 decap_4 FILLER_0_86 ();
 decap_4 FILLER_0_91 ();
 decap_4 FILLER_0_95 ();
 decap_4 FILLER_0_99 ();
 decap_4 FILLER_1_0 ();
 decap_4 FILLER_1_102 ();
 decap_4 FILLER_1_106 ();
 decap_4 FILLER_1_110 ();
 decap_4 FILLER_1_114 ();
 fill_2 FILLER_1_118 ();
 decap_4 FILLER_1_12 ();
 decap_4 FILLER_1_16 ();
 decap_4 FILLER_1_20 ();
 decap_4 FILLER_1_24 ();
 decap_4 FILLER_1_28 ();
 fill_1 FILLER_1_32 ();
 decap_4 FILLER_1_4 ();
 decap_4 FILLER_1_53 ();
 fill_2 FILLER_1_57 ();
 fill_1 FILLER_1_59 ();
 decap_4 FILLER_1_61 ();
 fill_1 FILLER_1_65 ();
 decap_4 FILLER_1_8 ();
 decap_4 FILLER_1_82 ();
 decap_4 FILLER_1_86 ();
 decap_4 FILLER_1_90 ();
 decap_4 FILLER_1_94 ();
 decap_4 FILLER_1_98 ();
 decap_4 FILLER_2_0 ();
 decap_4 FILLER_2_103 ();
 decap_4 FILLER_2_107 ();
 decap_4 FILLER_2_111 ();
 decap_4 FILLER_2_115 ();
 fill_2 FILLER_2_119 ();
 decap_4 FILLER_2_12 ();
 decap_4 FILLER_2_16 ();
 decap_4 FILLER_2_20 ();
 decap_4 FILLER_2_24 ();
 fill_2 FILLER_2_28 ();
 decap_4 FILLER_2_31 ();
 decap_4 FILLER_2_35 ();
 decap_4 FILLER_2_39 ();
 decap_4 FILLER_2_4 ();
 decap_4 FILLER_2_43 ();
 decap_4 FILLER_2_47 ();
 decap_4 FILLER_2_51 ();
 decap_4 FILLER_2_55 ();
 decap_4 FILLER_2_66 ();
 decap_4 FILLER_2_70 ();
 decap_4 FILLER_2_74 ();
 decap_4 FILLER_2_78 ();
 decap_4 FILLER_2_8 ();
 decap_4 FILLER_2_82 ();
 decap_4 FILLER_2_86 ();
 decap_4 FILLER_2_91 ();
 decap_4 FILLER_2_95 ();
 decap_4 FILLER_2_99 ();
 decap_4 FILLER_3_0 ();
 decap_4 FILLER_3_100 ();
 decap_4 FILLER_3_104 ();
 decap_4 FILLER_3_108 ();
 decap_4 FILLER_3_112 ();
 decap_4 FILLER_3_116 ();
 decap_4 FILLER_3_12 ();
 decap_4 FILLER_3_16 ();
 decap_4 FILLER_3_20 ();
 decap_4 FILLER_3_24 ();
 decap_4 FILLER_3_28 ();
 decap_4 FILLER_3_32 ();
 decap_4 FILLER_3_36 ();
 decap_4 FILLER_3_4 ();
 decap_4 FILLER_3_40 ();
 decap_4 FILLER_3_44 ();
 fill_1 FILLER_3_48 ();
 decap_4 FILLER_3_72 ();
 decap_4 FILLER_3_76 ();
 decap_4 FILLER_3_8 ();
 decap_4 FILLER_3_80 ();
 decap_4 FILLER_3_84 ();
 decap_4 FILLER_3_88 ();
 decap_4 FILLER_3_92 ();
 decap_4 FILLER_3_96 ();
 decap_4 FILLER_4_0 ();
 decap_4 FILLER_4_103 ();
 decap_4 FILLER_4_107 ();
 decap_4 FILLER_4_111 ();
 decap_4 FILLER_4_115 ();
 fill_1 FILLER_4_119 ();
 decap_4 FILLER_4_12 ();
 decap_4 FILLER_4_16 ();
 decap_4 FILLER_4_20 ();
 decap_4 FILLER_4_24 ();
 fill_2 FILLER_4_28 ();
 decap_4 FILLER_4_31 ();
 decap_4 FILLER_4_35 ();
 decap_4 FILLER_4_39 ();
 decap_4 FILLER_4_4 ();
 decap_4 FILLER_4_43 ();
 decap_4 FILLER_4_47 ();
 decap_4 FILLER_4_51 ();
 decap_4 FILLER_4_55 ();
 fill_1 FILLER_4_59 ();
 fill_1 FILLER_4_61 ();
 decap_4 FILLER_4_65 ();
 decap_4 FILLER_4_69 ();
 decap_4 FILLER_4_73 ();
 decap_4 FILLER_4_77 ();
 decap_4 FILLER_4_8 ();
 decap_4 FILLER_4_81 ();
 decap_4 FILLER_4_85 ();
 fill_1 FILLER_4_89 ();
 decap_4 FILLER_4_91 ();
 decap_4 FILLER_4_95 ();
 decap_4 FILLER_4_99 ();
 tap_1 TAP_TAPCELL_ROW_0_0 ();
 tap_1 TAP_TAPCELL_ROW_0_1 ();
 tap_1 TAP_TAPCELL_ROW_0_2 ();
 tap_1 TAP_TAPCELL_ROW_0_3 ();
 tap_1 TAP_TAPCELL_ROW_1_4 ();
 tap_1 TAP_TAPCELL_ROW_1_5 ();
 tap_1 TAP_TAPCELL_ROW_2_6 ();
 tap_1 TAP_TAPCELL_ROW_2_7 ();
 tap_1 TAP_TAPCELL_ROW_3_8 ();
 tap_1 TAP_TAPCELL_ROW_3_9 ();
 tap_1 TAP_TAPCELL_ROW_4_10 ();
 tap_1 TAP_TAPCELL_ROW_4_11 ();
 tap_1 TAP_TAPCELL_ROW_4_12 ();
 tap_1 TAP_TAPCELL_ROW_4_13 ();
 buf_2 buf_p_l2_0 (.A(p_l2_0),
    .X(p));
 buf_2 buf_pn_l2_0 (.A(pn_l2_0),
    .X(pn));
 diode_2 diode_x0 (.DIODE(x0));
 diode_2 diode_x1 (.DIODE(x1));
 diode_2 diode_x2 (.DIODE(x2));
 diode_2 diode_xn0 (.DIODE(xn0));
 diode_2 diode_xn1 (.DIODE(xn1));
 diode_2 diode_xn2 (.DIODE(xn2));
 spare_1 gates_spare_0 (.A1(spare_lo),
    .A2(spare_lo),
    .B2(spare_lo),
    .A3(spare_lo),
    .B3(spare_lo));
 spare_1 gates_spare_1 (.A1(spare_lo),
    .A2(spare_lo),
    .B2(spare_lo),
    .A3(spare_lo),
    .B3(spare_lo));
 inv_1 inv_b_l1_0 (.A(bn_l1_0),
    .Y(b_l1_0));
 inv_1 inv_bn_l1_0 (.A(y_l1_0),
    .Y(bn_l1_0));
 inv_1 inv_p_l2_0 (.A(pn_l2_0),
    .Y(p_l2_0));
 inv_1 inv_pn_l2_0 (.A(y_l2_0),
    .Y(pn_l2_0));
 inv_1 inv_spare_0 (.A(spare_lo));
 buf_2 pn_buf_q_l2_0 (.A(pn_r_l2_0),
    .X(q));
 buf_2 pn_buf_qn_l2_0 (.A(pn_rn_l2_0),
    .X(qn));
 inv_1 pn_inv_r_l1_0 (.A(pn_rn_l1_0),
    .Y(pn_r_l1_0));
 inv_1 pn_inv_r_l2_0 (.A(pn_rn_l2_0),
    .Y(pn_r_l2_0));
 inv_1 pn_inv_rn_l1_0 (.A(pn_y_l1_0),
    .Y(pn_rn_l1_0));
 inv_1 pn_inv_rn_l2_0 (.A(pn_y_l2_0),
    .Y(pn_rn_l2_0));
 xor2pn_1 pn_xor_l1_0 (.a(x0),
    .an(xn0),
    .b(x1),
    .bn(xn1),
    .y(pn_y_l1_0));
 xor2pn_1 pn_xor_l2_0 (.a(x2),
    .an(xn2),
    .b(pn_r_l1_0),
    .bn(pn_rn_l1_0),
    .y(pn_y_l2_0));
 conb_1 tie_spare_0 (.HI(spare_hi),
    .LO(spare_lo));
 xor2tg_1 xor_l1_0 (.a(x0),
    .an(xn0),
    .b(x1),
    .bn(xn1),
    .y(y_l1_0));
 xor2tg_1 xor_l2_0 (.a(x2),
    .an(xn2),
    .b(b_l1_0),
    .bn(bn_l1_0),
    .y(y_l2_0));
 xor2tg_1 xor_spare_0 (.a(spare_lo),
    .an(spare_hi),
    .b(spare_lo),
    .bn(spare_hi));
endmodule
