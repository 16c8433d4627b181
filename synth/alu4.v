// Four-bit adder, XOR unit and comparator with three-state outputs

module alu4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       sel,
    input  wire       oe_n,
    output wire [3:0] y,
    output wire       gt,
    output wire       eq
);

    // Sum or bitwise XOR, chosen by sel
    wire [3:0] result = sel ? (a + b) : (a ^ b);

    // Buffer the shared enable to the four output drivers
    wire oe_n_buf;
    (* keep *)
    sky130_fd_sc_hd__clkbuf_4 u_oe (
        .A(oe_n),
        .X(oe_n_buf)
    );

    // Three-state output drivers, placed by name because Yosys maps no three-state logic
    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : drive
            (* keep *)
            sky130_fd_sc_hd__ebufn_2 u_y (
                .A(result[i]),
                .TE_B(oe_n_buf),
                .Z(y[i])
            );
        end
    endgenerate

    // Magnitude comparison
    assign gt = a > b;
    assign eq = a == b;

endmodule
