// Parity proof wrapper, written by wrapper() in tests/test_block.py

`default_nettype none

module parity_check (
    input wire [15:0] x,
    output wire ok
);

    wire [15:0] xn = ~x;
    wire p;
    wire pn;
    wire q;
    wire qn;
    wire s;
    wire sn;

    parity block (
        .x0(x[0]),
        .x1(x[1]),
        .x2(x[2]),
        .x3(x[3]),
        .x4(x[4]),
        .x5(x[5]),
        .x6(x[6]),
        .x7(x[7]),
        .x8(x[8]),
        .x9(x[9]),
        .x10(x[10]),
        .x11(x[11]),
        .x12(x[12]),
        .x13(x[13]),
        .x14(x[14]),
        .x15(x[15]),
        .xn0(xn[0]),
        .xn1(xn[1]),
        .xn2(xn[2]),
        .xn3(xn[3]),
        .xn4(xn[4]),
        .xn5(xn[5]),
        .xn6(xn[6]),
        .xn7(xn[7]),
        .xn8(xn[8]),
        .xn9(xn[9]),
        .xn10(xn[10]),
        .xn11(xn[11]),
        .xn12(xn[12]),
        .xn13(xn[13]),
        .xn14(xn[14]),
        .xn15(xn[15]),
        .p(p),
        .pn(pn),
        .q(q),
        .qn(qn),
        .s(s),
        .sn(sn)
    );

    // Compare the outputs of the three trees with the reduction XOR
    assign ok = (p == ^x) & (pn == ~^x) & (q == ^x) & (qn == ~^x) & (s == ^x) & (sn == ~^x);

endmodule

`default_nettype wire
