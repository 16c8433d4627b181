// Gate mapping onto sky130_fd_sc_hd

module \$_NOT_ (
    input  wire A,
    output wire Y
);

    sky130_fd_sc_hd__inv_2 _TECHMAP_REPLACE_ (
        .A(A),
        .Y(Y)
    );

endmodule

module \$_BUF_ (
    input  wire A,
    output wire Y
);

    sky130_fd_sc_hd__buf_8 _TECHMAP_REPLACE_ (
        .A(A),
        .X(Y)
    );

endmodule

// The library's only NAND has three inputs, so a two-input NAND drives B and C from one net
module \$_NAND_ (
    input  wire A,
    input  wire B,
    output wire Y
);

    sky130_fd_sc_hd__nand3_1 _TECHMAP_REPLACE_ (
        .A(A),
        .B(B),
        .C(B),
        .Y(Y)
    );

endmodule
