// Written by OpenROAD's write_verilog in block/flow.tcl, after fill, for the 3-input netlist of python -m ovrail.block --width 3
module parity (p,
    pn,
    q,
    qn,
    s,
    sn,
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
 output s;
 output sn;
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
 wire s_y_l1_0;
 wire s_y_l2_0;
 wire s_yn_l1_0;
 wire s_yn_l2_0;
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
 decap_4 FILLER_0_121 ();
 decap_4 FILLER_0_125 ();
 decap_4 FILLER_0_16 ();
 decap_4 FILLER_0_20 ();
 decap_4 FILLER_0_24 ();
 fill_2 FILLER_0_28 ();
 decap_4 FILLER_0_31 ();
 fill_1 FILLER_0_35 ();
 fill_1 FILLER_0_39 ();
 decap_4 FILLER_0_4 ();
 decap_4 FILLER_0_42 ();
 decap_4 FILLER_0_46 ();
 decap_4 FILLER_0_50 ();
 fill_2 FILLER_0_54 ();
 fill_1 FILLER_0_61 ();
 decap_4 FILLER_0_69 ();
 decap_4 FILLER_0_73 ();
 decap_4 FILLER_0_77 ();
 decap_4 FILLER_0_8 ();
 decap_4 FILLER_0_81 ();
 fill_1 FILLER_0_85 ();
 fill_1 FILLER_0_89 ();
 fill_1 FILLER_0_91 ();
 decap_4 FILLER_0_95 ();
 decap_4 FILLER_0_99 ();
 decap_4 FILLER_1_0 ();
 decap_4 FILLER_1_101 ();
 decap_4 FILLER_1_105 ();
 decap_4 FILLER_1_109 ();
 decap_4 FILLER_1_113 ();
 fill_2 FILLER_1_117 ();
 fill_1 FILLER_1_119 ();
 decap_4 FILLER_1_12 ();
 decap_4 FILLER_1_121 ();
 decap_4 FILLER_1_125 ();
 decap_4 FILLER_1_16 ();
 decap_4 FILLER_1_20 ();
 fill_2 FILLER_1_24 ();
 fill_1 FILLER_1_26 ();
 decap_4 FILLER_1_4 ();
 fill_1 FILLER_1_48 ();
 fill_2 FILLER_1_77 ();
 fill_1 FILLER_1_79 ();
 decap_4 FILLER_1_8 ();
 decap_4 FILLER_2_0 ();
 decap_4 FILLER_2_103 ();
 decap_4 FILLER_2_107 ();
 decap_4 FILLER_2_111 ();
 decap_4 FILLER_2_115 ();
 decap_4 FILLER_2_119 ();
 decap_4 FILLER_2_12 ();
 decap_4 FILLER_2_123 ();
 fill_2 FILLER_2_127 ();
 decap_4 FILLER_2_16 ();
 decap_4 FILLER_2_20 ();
 decap_4 FILLER_2_24 ();
 fill_2 FILLER_2_28 ();
 decap_4 FILLER_2_31 ();
 decap_4 FILLER_2_35 ();
 decap_4 FILLER_2_4 ();
 decap_4 FILLER_2_41 ();
 decap_4 FILLER_2_45 ();
 decap_4 FILLER_2_49 ();
 decap_4 FILLER_2_53 ();
 fill_2 FILLER_2_57 ();
 fill_1 FILLER_2_64 ();
 decap_4 FILLER_2_69 ();
 decap_4 FILLER_2_73 ();
 decap_4 FILLER_2_77 ();
 decap_4 FILLER_2_8 ();
 decap_4 FILLER_2_81 ();
 decap_4 FILLER_2_85 ();
 fill_1 FILLER_2_89 ();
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
 decap_4 FILLER_3_121 ();
 decap_4 FILLER_3_125 ();
 decap_4 FILLER_3_16 ();
 decap_4 FILLER_3_20 ();
 decap_4 FILLER_3_24 ();
 decap_4 FILLER_3_28 ();
 decap_4 FILLER_3_32 ();
 decap_4 FILLER_3_36 ();
 decap_4 FILLER_3_4 ();
 decap_4 FILLER_3_40 ();
 decap_4 FILLER_3_44 ();
 decap_4 FILLER_3_48 ();
 decap_4 FILLER_3_52 ();
 decap_4 FILLER_3_56 ();
 decap_4 FILLER_3_64 ();
 decap_4 FILLER_3_68 ();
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
 decap_4 FILLER_4_119 ();
 decap_4 FILLER_4_12 ();
 decap_4 FILLER_4_123 ();
 fill_2 FILLER_4_127 ();
 decap_4 FILLER_4_16 ();
 decap_4 FILLER_4_20 ();
 decap_4 FILLER_4_24 ();
 fill_2 FILLER_4_28 ();
 decap_4 FILLER_4_31 ();
 decap_4 FILLER_4_35 ();
 decap_4 FILLER_4_39 ();
 decap_4 FILLER_4_4 ();
 fill_1 FILLER_4_43 ();
 decap_4 FILLER_4_72 ();
 decap_4 FILLER_4_76 ();
 decap_4 FILLER_4_8 ();
 decap_4 FILLER_4_80 ();
 decap_4 FILLER_4_84 ();
 fill_2 FILLER_4_88 ();
 decap_4 FILLER_4_91 ();
 decap_4 FILLER_4_95 ();
 decap_4 FILLER_4_99 ();
 decap_4 FILLER_5_0 ();
 decap_4 FILLER_5_103 ();
 decap_4 FILLER_5_107 ();
 decap_4 FILLER_5_111 ();
 decap_4 FILLER_5_115 ();
 fill_1 FILLER_5_119 ();
 decap_4 FILLER_5_12 ();
 decap_4 FILLER_5_121 ();
 decap_4 FILLER_5_125 ();
 decap_4 FILLER_5_16 ();
 decap_4 FILLER_5_20 ();
 decap_4 FILLER_5_24 ();
 fill_2 FILLER_5_28 ();
 decap_4 FILLER_5_31 ();
 decap_4 FILLER_5_35 ();
 decap_4 FILLER_5_39 ();
 decap_4 FILLER_5_4 ();
 decap_4 FILLER_5_43 ();
 decap_4 FILLER_5_47 ();
 decap_4 FILLER_5_51 ();
 decap_4 FILLER_5_55 ();
 fill_1 FILLER_5_59 ();
 decap_4 FILLER_5_64 ();
 decap_4 FILLER_5_68 ();
 decap_4 FILLER_5_72 ();
 decap_4 FILLER_5_76 ();
 decap_4 FILLER_5_8 ();
 decap_4 FILLER_5_80 ();
 decap_4 FILLER_5_84 ();
 fill_2 FILLER_5_88 ();
 decap_4 FILLER_5_91 ();
 decap_4 FILLER_5_95 ();
 decap_4 FILLER_5_99 ();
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
 tap_1 TAP_TAPCELL_ROW_5_12 ();
 tap_1 TAP_TAPCELL_ROW_5_13 ();
 tap_1 TAP_TAPCELL_ROW_5_14 ();
 tap_1 TAP_TAPCELL_ROW_5_15 ();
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
 buf_2 s_buf_s_l2_0 (.A(s_y_l2_0),
    .X(s));
 buf_2 s_buf_sn_l2_0 (.A(s_yn_l2_0),
    .X(sn));
 xor2s_1 s_xor_l1_0 (.a(x0),
    .an(xn0),
    .b(x1),
    .bn(xn1),
    .y(s_y_l1_0));
 xor2s_1 s_xor_l2_0 (.a(s_y_l1_0),
    .an(s_yn_l1_0),
    .b(x2),
    .bn(xn2),
    .y(s_y_l2_0));
 xor2s_1 s_xorn_l1_0 (.a(xn0),
    .an(x0),
    .b(x1),
    .bn(xn1),
    .y(s_yn_l1_0));
 xor2s_1 s_xorn_l2_0 (.a(s_yn_l1_0),
    .an(s_y_l1_0),
    .b(x2),
    .bn(xn2),
    .y(s_yn_l2_0));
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
