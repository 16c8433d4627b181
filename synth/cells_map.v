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
