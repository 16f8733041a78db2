// Port wrapper that runs skifuse_logic inside ngspice through d_cosim.

// The Icarus bridge of d_cosim counts time in units of the precision, so
// keep the precision fine. A 1 ns precision puts every input on a 1 ns grid.
`timescale 1ns/1ps

// Bridge order is the declaration order, most significant bit first. Every
// port must be 32 bits or narrower because the bridge passes one VPI vector
// word a port, and a wider port never updates. The shadow register is split
// into eight ports for that reason.
module skifuse_cosim (
    input  logic [20:0] ins,      // margin[1:0], dout[15:0], load, rst_n, clk
    output logic [25:0] control,  // margin_q[1:0], margin_fail, mhi, mlo, valid, busy, pd, rd, wl_n[16:0]
    output logic [31:0] trim_7,   // trim[255:224]
    output logic [31:0] trim_6,
    output logic [31:0] trim_5,
    output logic [31:0] trim_4,
    output logic [31:0] trim_3,
    output logic [31:0] trim_2,
    output logic [31:0] trim_1,
    output logic [31:0] trim_0    // trim[31:0]
);

    logic [255:0] trim;

    skifuse_logic logic_core (
        .clk         (ins[0]),
        .rst_n       (ins[1]),
        .load        (ins[2]),
        .margin      (ins[20:19]),
        .dout        (ins[18:3]),
        .pd          (control[18]),
        .rd          (control[17]),
        .wl_n        (control[16:0]),
        .mlo         (control[21]),
        .mhi         (control[22]),
        .busy        (control[19]),
        .valid       (control[20]),
        .margin_fail (control[23]),
        .margin_q    (control[25:24]),
        .trim        (trim)
    );

    assign {trim_7, trim_6, trim_5, trim_4, trim_3, trim_2, trim_1, trim_0} = trim;

endmodule
