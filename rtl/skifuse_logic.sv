// Boot-load sequencer and 256-bit shadow register of the fuse macro.

`timescale 1ns/1ps

module skifuse_logic (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         load,
    input  logic [15:0]  dout,
    output logic         pd,
    output logic         rd,
    output logic [16:0]  wl_n,
    output logic         busy,
    output logic         valid,
    output logic [255:0] trim
);

    // Counts cycles from the start of a sequence. Bias settles in 0..3,
    // the gate enable is high in 3..18, words are captured in 4..19.
    localparam logic [4:0] GATE_FIRST    = 5'd3;
    localparam logic [4:0] GATE_LAST     = 5'd18;
    localparam logic [4:0] CAPTURE_FIRST = 5'd4;
    localparam logic [4:0] CAPTURE_LAST  = 5'd19;

    logic       reset_meta, reset_sync;
    logic       load_meta, load_sync, load_last;
    logic       boot_pending;
    logic       start;
    logic [4:0] step;
    logic       gate_enable, gate_latch;
    logic [3:0] word;
    logic [3:0] capture_word;

    // RESET SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_sync, reset_meta} <= 2'b00;
        else        {reset_sync, reset_meta} <= {reset_meta, 1'b1};

    // LOAD SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {load_last, load_sync, load_meta} <= 3'b000;
        else        {load_last, load_sync, load_meta} <= {load_sync, load_meta, load};

    // The release of reset counts as a request, so the macro loads itself
    // after power-up.
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) boot_pending <= 1'b1;
        else             boot_pending <= 1'b0;

    assign start = !busy && (boot_pending || (load_sync && !load_last));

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
            valid <= 1'b0;
            step  <= '0;
        end else if (busy) begin
            step <= step + 5'd1;
            if (step == CAPTURE_LAST) begin
                pd    <= 1'b1;
                busy  <= 1'b0;
                valid <= 1'b1;
            end
        end

    // SHADOW REGISTER
    assign capture_word = 4'(step - CAPTURE_FIRST);

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync)
            trim <= '0;
        else if (busy && step >= CAPTURE_FIRST && step <= CAPTURE_LAST)
            for (int w = 0; w < 16; w++)
                if (capture_word == 4'(w)) trim[16*w +: 16] <= dout;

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
