// Written by OpenROAD's write_verilog in block/flow.tcl, after fill, for the kit tree of python -m ovrail.kit_tree (make kit-tree)
module parity (p,
    x0,
    x1,
    x10,
    x11,
    x12,
    x13,
    x14,
    x15,
    x2,
    x3,
    x4,
    x5,
    x6,
    x7,
    x8,
    x9,
    VGND,
    VPWR);
 output p;
 input x0;
 input x1;
 input x10;
 input x11;
 input x12;
 input x13;
 input x14;
 input x15;
 input x2;
 input x3;
 input x4;
 input x5;
 input x6;
 input x7;
 input x8;
 input x9;
 inout VGND;
 inout VPWR;

 wire y_l1_0;
 wire y_l1_1;
 wire y_l1_2;
 wire y_l1_3;
 wire y_l1_4;
 wire y_l1_5;
 wire y_l1_6;
 wire y_l1_7;
 wire y_l2_0;
 wire y_l2_1;
 wire y_l2_2;
 wire y_l2_3;
 wire y_l3_0;
 wire y_l3_1;
 wire y_l4_0;

 sky130_fd_sc_hd__decap_4 FILLER_0_0 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_103 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_12 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_16 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_20 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_24 ();
 sky130_fd_sc_hd__fill_2 FILLER_0_28 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_38 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_4 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_42 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_46 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_50 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_54 ();
 sky130_fd_sc_hd__fill_2 FILLER_0_58 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_61 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_65 ();
 sky130_fd_sc_hd__fill_2 FILLER_0_69 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_78 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_8 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_82 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_86 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_91 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_95 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_99 ();
 sky130_fd_sc_hd__decap_4 FILLER_1_0 ();
 sky130_fd_sc_hd__decap_4 FILLER_1_100 ();
 sky130_fd_sc_hd__decap_4 FILLER_1_12 ();
 sky130_fd_sc_hd__decap_4 FILLER_1_16 ();
 sky130_fd_sc_hd__fill_2 FILLER_1_20 ();
 sky130_fd_sc_hd__fill_2 FILLER_1_36 ();
 sky130_fd_sc_hd__fill_1 FILLER_1_38 ();
 sky130_fd_sc_hd__decap_4 FILLER_1_4 ();
 sky130_fd_sc_hd__fill_2 FILLER_1_68 ();
 sky130_fd_sc_hd__decap_4 FILLER_1_8 ();
 sky130_fd_sc_hd__decap_4 FILLER_1_84 ();
 sky130_fd_sc_hd__decap_4 FILLER_1_88 ();
 sky130_fd_sc_hd__decap_4 FILLER_1_92 ();
 sky130_fd_sc_hd__decap_4 FILLER_1_96 ();
 sky130_fd_sc_hd__decap_4 FILLER_2_0 ();
 sky130_fd_sc_hd__fill_1 FILLER_2_103 ();
 sky130_fd_sc_hd__decap_4 FILLER_2_12 ();
 sky130_fd_sc_hd__decap_4 FILLER_2_16 ();
 sky130_fd_sc_hd__decap_4 FILLER_2_20 ();
 sky130_fd_sc_hd__decap_4 FILLER_2_24 ();
 sky130_fd_sc_hd__fill_2 FILLER_2_28 ();
 sky130_fd_sc_hd__fill_1 FILLER_2_31 ();
 sky130_fd_sc_hd__decap_4 FILLER_2_4 ();
 sky130_fd_sc_hd__fill_2 FILLER_2_43 ();
 sky130_fd_sc_hd__fill_1 FILLER_2_45 ();
 sky130_fd_sc_hd__decap_4 FILLER_2_67 ();
 sky130_fd_sc_hd__decap_4 FILLER_2_71 ();
 sky130_fd_sc_hd__decap_4 FILLER_2_75 ();
 sky130_fd_sc_hd__decap_4 FILLER_2_79 ();
 sky130_fd_sc_hd__decap_4 FILLER_2_8 ();
 sky130_fd_sc_hd__decap_4 FILLER_2_83 ();
 sky130_fd_sc_hd__fill_2 FILLER_2_87 ();
 sky130_fd_sc_hd__fill_1 FILLER_2_89 ();
 sky130_fd_sc_hd__decap_4 FILLER_2_91 ();
 sky130_fd_sc_hd__decap_4 FILLER_2_95 ();
 sky130_fd_sc_hd__decap_4 FILLER_2_99 ();
 sky130_fd_sc_hd__decap_4 FILLER_3_0 ();
 sky130_fd_sc_hd__fill_2 FILLER_3_101 ();
 sky130_fd_sc_hd__fill_1 FILLER_3_103 ();
 sky130_fd_sc_hd__decap_4 FILLER_3_12 ();
 sky130_fd_sc_hd__decap_4 FILLER_3_16 ();
 sky130_fd_sc_hd__decap_4 FILLER_3_20 ();
 sky130_fd_sc_hd__decap_4 FILLER_3_24 ();
 sky130_fd_sc_hd__decap_4 FILLER_3_28 ();
 sky130_fd_sc_hd__fill_2 FILLER_3_32 ();
 sky130_fd_sc_hd__decap_4 FILLER_3_4 ();
 sky130_fd_sc_hd__decap_4 FILLER_3_41 ();
 sky130_fd_sc_hd__decap_4 FILLER_3_45 ();
 sky130_fd_sc_hd__decap_4 FILLER_3_49 ();
 sky130_fd_sc_hd__decap_4 FILLER_3_53 ();
 sky130_fd_sc_hd__fill_2 FILLER_3_57 ();
 sky130_fd_sc_hd__fill_1 FILLER_3_59 ();
 sky130_fd_sc_hd__decap_4 FILLER_3_61 ();
 sky130_fd_sc_hd__decap_4 FILLER_3_65 ();
 sky130_fd_sc_hd__decap_4 FILLER_3_69 ();
 sky130_fd_sc_hd__decap_4 FILLER_3_73 ();
 sky130_fd_sc_hd__decap_4 FILLER_3_77 ();
 sky130_fd_sc_hd__decap_4 FILLER_3_8 ();
 sky130_fd_sc_hd__decap_4 FILLER_3_81 ();
 sky130_fd_sc_hd__decap_4 FILLER_3_85 ();
 sky130_fd_sc_hd__decap_4 FILLER_3_89 ();
 sky130_fd_sc_hd__decap_4 FILLER_3_93 ();
 sky130_fd_sc_hd__decap_4 FILLER_3_97 ();
 sky130_fd_sc_hd__decap_4 FILLER_4_0 ();
 sky130_fd_sc_hd__fill_1 FILLER_4_103 ();
 sky130_fd_sc_hd__decap_4 FILLER_4_12 ();
 sky130_fd_sc_hd__decap_4 FILLER_4_16 ();
 sky130_fd_sc_hd__decap_4 FILLER_4_20 ();
 sky130_fd_sc_hd__decap_4 FILLER_4_24 ();
 sky130_fd_sc_hd__fill_2 FILLER_4_28 ();
 sky130_fd_sc_hd__decap_4 FILLER_4_31 ();
 sky130_fd_sc_hd__decap_4 FILLER_4_35 ();
 sky130_fd_sc_hd__decap_4 FILLER_4_39 ();
 sky130_fd_sc_hd__decap_4 FILLER_4_4 ();
 sky130_fd_sc_hd__decap_4 FILLER_4_43 ();
 sky130_fd_sc_hd__decap_4 FILLER_4_47 ();
 sky130_fd_sc_hd__decap_4 FILLER_4_51 ();
 sky130_fd_sc_hd__decap_4 FILLER_4_55 ();
 sky130_fd_sc_hd__decap_4 FILLER_4_59 ();
 sky130_fd_sc_hd__decap_4 FILLER_4_63 ();
 sky130_fd_sc_hd__decap_4 FILLER_4_67 ();
 sky130_fd_sc_hd__decap_4 FILLER_4_71 ();
 sky130_fd_sc_hd__decap_4 FILLER_4_75 ();
 sky130_fd_sc_hd__decap_4 FILLER_4_79 ();
 sky130_fd_sc_hd__decap_4 FILLER_4_8 ();
 sky130_fd_sc_hd__decap_4 FILLER_4_83 ();
 sky130_fd_sc_hd__fill_2 FILLER_4_87 ();
 sky130_fd_sc_hd__fill_1 FILLER_4_89 ();
 sky130_fd_sc_hd__decap_4 FILLER_4_91 ();
 sky130_fd_sc_hd__decap_4 FILLER_4_95 ();
 sky130_fd_sc_hd__decap_4 FILLER_4_99 ();
 sky130_fd_sc_hd__decap_4 FILLER_5_0 ();
 sky130_fd_sc_hd__fill_1 FILLER_5_103 ();
 sky130_fd_sc_hd__decap_4 FILLER_5_12 ();
 sky130_fd_sc_hd__decap_4 FILLER_5_16 ();
 sky130_fd_sc_hd__decap_4 FILLER_5_20 ();
 sky130_fd_sc_hd__decap_4 FILLER_5_24 ();
 sky130_fd_sc_hd__fill_2 FILLER_5_28 ();
 sky130_fd_sc_hd__decap_4 FILLER_5_31 ();
 sky130_fd_sc_hd__decap_4 FILLER_5_35 ();
 sky130_fd_sc_hd__decap_4 FILLER_5_39 ();
 sky130_fd_sc_hd__decap_4 FILLER_5_4 ();
 sky130_fd_sc_hd__decap_4 FILLER_5_43 ();
 sky130_fd_sc_hd__decap_4 FILLER_5_47 ();
 sky130_fd_sc_hd__decap_4 FILLER_5_51 ();
 sky130_fd_sc_hd__decap_4 FILLER_5_55 ();
 sky130_fd_sc_hd__fill_1 FILLER_5_59 ();
 sky130_fd_sc_hd__decap_4 FILLER_5_61 ();
 sky130_fd_sc_hd__decap_4 FILLER_5_65 ();
 sky130_fd_sc_hd__decap_4 FILLER_5_69 ();
 sky130_fd_sc_hd__decap_4 FILLER_5_73 ();
 sky130_fd_sc_hd__decap_4 FILLER_5_77 ();
 sky130_fd_sc_hd__decap_4 FILLER_5_8 ();
 sky130_fd_sc_hd__decap_4 FILLER_5_81 ();
 sky130_fd_sc_hd__decap_4 FILLER_5_85 ();
 sky130_fd_sc_hd__fill_1 FILLER_5_89 ();
 sky130_fd_sc_hd__decap_4 FILLER_5_91 ();
 sky130_fd_sc_hd__decap_4 FILLER_5_95 ();
 sky130_fd_sc_hd__decap_4 FILLER_5_99 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_1 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_2 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_1_3 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_2_4 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_2_5 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_3_6 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_4_7 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_4_8 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_5_10 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_5_11 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_5_9 ();
 sky130_fd_sc_hd__buf_2 buf_p (.A(y_l4_0),
    .X(p));
 sky130_fd_sc_hd__xor2_1 xor_l1_0 (.A(x0),
    .B(x1),
    .X(y_l1_0));
 sky130_fd_sc_hd__xor2_1 xor_l1_1 (.A(x2),
    .B(x3),
    .X(y_l1_1));
 sky130_fd_sc_hd__xor2_1 xor_l1_2 (.A(x4),
    .B(x5),
    .X(y_l1_2));
 sky130_fd_sc_hd__xor2_1 xor_l1_3 (.A(x6),
    .B(x7),
    .X(y_l1_3));
 sky130_fd_sc_hd__xor2_1 xor_l1_4 (.A(x8),
    .B(x9),
    .X(y_l1_4));
 sky130_fd_sc_hd__xor2_1 xor_l1_5 (.A(x10),
    .B(x11),
    .X(y_l1_5));
 sky130_fd_sc_hd__xor2_1 xor_l1_6 (.A(x12),
    .B(x13),
    .X(y_l1_6));
 sky130_fd_sc_hd__xor2_1 xor_l1_7 (.A(x14),
    .B(x15),
    .X(y_l1_7));
 sky130_fd_sc_hd__xor2_1 xor_l2_0 (.A(y_l1_0),
    .B(y_l1_1),
    .X(y_l2_0));
 sky130_fd_sc_hd__xor2_1 xor_l2_1 (.A(y_l1_2),
    .B(y_l1_3),
    .X(y_l2_1));
 sky130_fd_sc_hd__xor2_1 xor_l2_2 (.A(y_l1_4),
    .B(y_l1_5),
    .X(y_l2_2));
 sky130_fd_sc_hd__xor2_1 xor_l2_3 (.A(y_l1_6),
    .B(y_l1_7),
    .X(y_l2_3));
 sky130_fd_sc_hd__xor2_1 xor_l3_0 (.A(y_l2_0),
    .B(y_l2_1),
    .X(y_l3_0));
 sky130_fd_sc_hd__xor2_1 xor_l3_1 (.A(y_l2_2),
    .B(y_l2_3),
    .X(y_l3_1));
 sky130_fd_sc_hd__xor2_1 xor_l4_0 (.A(y_l3_0),
    .B(y_l3_1),
    .X(y_l4_0));
endmodule
