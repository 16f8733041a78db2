// Boot-load sequencer, margin verify and 256-bit shadow register of the fuse macro.

`timescale 1ns/1ps

module skifuse_logic (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         load,
    input  logic [1:0]   margin,       // 00 load, 01 verify at margin low, 10 at margin high
    input  logic [15:0]  dout,
    output logic         pd,
    output logic         rd,
    output logic [16:0]  wl_n,
    output logic         mlo,
    output logic         mhi,
    output logic         busy,
    output logic         valid,
    output logic         margin_fail,
    output logic [1:0]   margin_q,
    output logic [255:0] trim
);

    // Counts cycles from the start of a sequence. Bias settles in 0..3,
    // the gate enable is high in 3..18, words are captured in 4..19.
    localparam logic [4:0] GATE_FIRST    = 5'd3;
    localparam logic [4:0] GATE_LAST     = 5'd18;
    localparam logic [4:0] CAPTURE_FIRST = 5'd4;
    localparam logic [4:0] CAPTURE_LAST  = 5'd19;

    logic        reset_meta, reset_sync;
    logic        load_meta, load_sync, load_last;
    logic [1:0]  margin_meta, margin_sync;
    logic        boot_pending;
    logic        request, verify_request, verify;
    logic        start;
    logic [4:0]  step;
    logic        capturing;
    logic        gate_enable, gate_latch;
    logic [3:0]  word;
    logic [3:0]  capture_word;
    logic [15:0] stored_word;

    // RESET SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_sync, reset_meta} <= 2'b00;
        else        {reset_sync, reset_meta} <= {reset_meta, 1'b1};

    // LOAD SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {load_last, load_sync, load_meta} <= 3'b000;
        else        {load_last, load_sync, load_meta} <= {load_sync, load_meta, load};

    // MARGIN SYNCHRONISER
    // margin moves through two flops in step with load, so a mode set a cycle
    // before the request arrives together with it.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {margin_sync, margin_meta} <= 4'b0000;
        else        {margin_sync, margin_meta} <= {margin_meta, margin};

    // The release of reset counts as a request, so the macro loads itself
    // after power-up.
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) boot_pending <= 1'b1;
        else             boot_pending <= 1'b0;

    // REQUEST
    // The boot load is always a normal load. A verify compares with trim, so it
    // is dropped while trim holds no valid load.
    assign request        = load_sync && !load_last;
    assign verify_request = !boot_pending && margin_sync[0] != margin_sync[1];
    assign start          = !busy && (boot_pending || (request && (valid || !verify_request)));

    // SEQUENCER
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            pd    <= 1'b1;
            busy  <= 1'b0;
            valid <= 1'b0;
            step  <= '0;
        end else if (start) begin
            pd    <= 1'b0;
            busy  <= 1'b1;
            valid <= verify_request;
            step  <= '0;
        end else if (busy) begin
            step <= step + 5'd1;
            if (step == CAPTURE_LAST) begin
                pd    <= 1'b1;
                busy  <= 1'b0;
                valid <= 1'b1;
            end
        end

    // REFERENCE SWITCHES
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            mlo <= 1'b0;
            mhi <= 1'b0;
        end else if (start) begin
            mlo <= verify_request && margin_sync[0];
            mhi <= verify_request && margin_sync[1];
        end else if (busy && step == CAPTURE_LAST) begin
            mlo <= 1'b0;
            mhi <= 1'b0;
        end

    assign verify = mlo || mhi;

    // SHADOW REGISTER
    assign capture_word = 4'(step - CAPTURE_FIRST);
    assign capturing    = busy && step >= CAPTURE_FIRST && step <= CAPTURE_LAST;

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync)
            trim <= '0;
        else if (capturing && !verify)
            for (int w = 0; w < 16; w++)
                if (capture_word == 4'(w)) trim[16*w +: 16] <= dout;

    // MARGIN VERIFY
    // An unknown read makes margin_fail unknown rather than passing it.
    assign stored_word = trim[16*capture_word +: 16];

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync)
            margin_fail <= 1'b0;
        else if (start)
            margin_fail <= 1'b0;
        else if (capturing && verify)
            margin_fail <= margin_fail || dout != stored_word;

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync)                  margin_q <= 2'b00;
        else if (start && verify_request) margin_q <= margin_sync;

    // READ STROBE
    // Latch the enable while clk is low so that rd is a whole high phase
    // of clk. The latch has a reset because clk may sit high during reset.
    assign gate_enable = busy && step >= GATE_FIRST && step <= GATE_LAST;

    always_latch
        if (!rst_n)    gate_latch = 1'b0;
        else if (!clk) gate_latch = gate_enable;

    assign rd = clk & gate_latch;

    // WORD SELECT
    // The word advances on the falling edge, after rd has fallen through the
    // AND, so the decoded word lines cannot glitch. Keep the clock of these
    // flops no earlier than the clock of the gate.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) word <= '0;
        else        word <= 4'(step - GATE_FIRST);

    always_comb begin
        for (int k = 0; k < 16; k++)
            wl_n[k] = !(rd && word == 4'(k));
        wl_n[16] = !rd;
    end

endmodule
