// -----------------------------------------------------------------------------
// cells_dff.v   register and latch mapping for synthesis
// -----------------------------------------------------------------------------

module $_DFF_PN0_ (input D, input C, input R, output Q);
    sg13g2_dfrbpq_1 _TECHMAP_REPLACE_ (
        .CLK     (C),
        .D       (D),
        .RESET_B (R),
        .Q       (Q)
    );
endmodule

module $_DLATCH_PN0_ (input E, input D, input R, output Q);
    sg13g2_dlhrq_1 _TECHMAP_REPLACE_ (
        .GATE    (E),
        .D       (D),
        .RESET_B (R),
        .Q       (Q)
    );
endmodule
