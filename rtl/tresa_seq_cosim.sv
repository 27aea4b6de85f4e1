// ---------------------------------------------------------------------------
// tresa_seq_cosim.sv    Sequencer with flat ports for ngspice d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim passes at most 32 bits through one port, so the codes come in
// pairs. Its node list gives the bits of each port from the most significant.
//   control      {en[7:0], mode, rst_n, clk}
//   codes_01     {code1, code0}, and so on up to codes_67
//   outputs      {done, sel[7:0], rst, coarse, fine}
module tresa_seq_cosim (
    input  logic [10:0] control,
    input  logic [23:0] codes_01,
    input  logic [23:0] codes_23,
    input  logic [23:0] codes_45,
    input  logic [23:0] codes_67,
    output logic [11:0] outputs
);

    logic [7:0][11:0] code;

    assign code = {codes_67, codes_45, codes_23, codes_01};

    tresa_seq sequencer (
        .clk    (control[0]),
        .rst_n  (control[1]),
        .mode   (control[2]),
        .en     (control[10:3]),
        .code   (code),
        .fine   (outputs[0]),
        .coarse (outputs[1]),
        .rst    (outputs[2]),
        .sel    (outputs[10:3]),
        .done   (outputs[11])
    );

endmodule
