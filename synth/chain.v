// Inverter and buffer chain

module chain (
    input  wire a,
    output wire y,
    output wire yb
);

    wire a_n;

    // First inversion left to the mapper
    assign a_n = ~a;

    // Synthesis would remove a second inversion or a plain buffer, so these cells are placed by name and kept
    (* keep *)
    sky130_fd_sc_hd__inv_2 u_restore (
        .A(a_n),
        .Y(y)
    );

    (* keep *)
    sky130_fd_sc_hd__buf_8 u_drive (
        .A(a_n),
        .X(yb)
    );

endmodule
