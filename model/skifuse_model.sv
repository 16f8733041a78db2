// Real-number model of the fuse macro: the sequencer RTL over an equation model of the core.

`timescale 1ns/1ps

module skifuse_model (
    input  real          vdda,
    input  real          vssa,
    input  real          vccd,
    input  real          vssd,
    input  real          ibias,  // A, into the pin
    input  logic         clk,
    input  logic         rst_n,
    input  logic         load,
    input  logic [1:0]   margin,
    output logic         busy,
    output logic         valid,
    output logic         margin_fail,
    output logic [1:0]   margin_q,
    output logic [255:0] trim,
    output real          i_vdda  // A, drawn from vdda
);

    logic        pd, rd, mlo, mhi;
    logic [16:0] wl_n;
    logic [15:0] dout;
    real         v_analog, v_logic;

    // The core sees its supply to vssa; the logic is judged on vccd to vssd.
    assign v_analog = vdda - vssa;
    assign v_logic  = vccd - vssd;

    skifuse_logic sequencer (
        .clk         (clk),
        .rst_n       (rst_n),
        .load        (load),
        .margin      (margin),
        .dout        (dout),
        .pd          (pd),
        .rd          (rd),
        .wl_n        (wl_n),
        .mlo         (mlo),
        .mhi         (mhi),
        .busy        (busy),
        .valid       (valid),
        .margin_fail (margin_fail),
        .margin_q    (margin_q),
        .trim        (trim)
    );

    skifuse_core_model core (
        .vdda   (v_analog),
        .ibias  (ibias),
        .pd     (pd),
        .rd     (rd),
        .mlo    (mlo),
        .mhi    (mhi),
        .wl_n   (wl_n),
        .dout   (dout),
        .i_vdda (i_vdda)
    );

    // A supply of the logic out of range is an error of the chip simulation, not a state
    // of the macro, so it stops the run.
    always @(v_logic)
        if ($realtime > 0 && (v_logic < 1.62 || v_logic > 1.98))
            $error("skifuse_model: vccd - vssd = %0.3f V at %0t, outside 1.62 to 1.98 V", v_logic, $realtime);

    initial begin : parameters
        string path;
        if ($value$plusargs("skifuse_parameters=%s", path)) core.load_parameters(path);
    end

    // FUSES
    task automatic set_fuse(input int word, input int column, input real ohms);
        core.r_fuse[16*word + column] = ohms;
    endtask

    task automatic set_word(input int word, input logic [15:0] bits, input real blown_ohms, input real intact_ohms);
        for (int column = 0; column < 16; column++)
            core.r_fuse[16*word + column] = bits[column] ? blown_ohms : intact_ohms;
    endtask

endmodule
