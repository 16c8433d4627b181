// Multiplexer mapping onto sky130_fd_sc_hd, run before ABC

module \$_MUX_ (
    input  wire A,
    input  wire B,
    input  wire S,
    output wire Y
);

    wire y_n;

    sky130_fd_sc_hd__mux2i_2 u_select (
        .A0(A),
        .A1(B),
        .S(S),
        .Y(y_n)
    );

    sky130_fd_sc_hd__inv_2 _TECHMAP_REPLACE_ (
        .A(y_n),
        .Y(Y)
    );

endmodule
