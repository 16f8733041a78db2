// Bisects the model's read threshold on one cell with whole boot loads.

`timescale 1ns/1ps

module model_threshold;

    localparam int    WORD   = 2;
    localparam int    COLUMN = 0;
    localparam int    STEPS  = 40;
    localparam real   PERIOD = 50.0;

    real          vdda = 1.8, vssa = 0.0, vccd = 1.8, vssd = 0.0, ibias, i_vdda;
    logic         clk = 1'b0, rst_n = 1'b0, load = 1'b0;
    logic [1:0]   margin = 2'b00, margin_q;
    logic         busy, valid, margin_fail;
    logic [255:0] trim;
    real          low, high, middle, equation;

    skifuse_model dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // The radio sources the bias only while busy is high.
    assign ibias = busy ? 10e-6 : 0.0;

    initial begin
        real supply;
        if ($value$plusargs("vdd=%f", supply)) begin
            vdda = supply;
            vccd = supply;
        end
    end

    // READ MODE
    // 0 normal, 1 margin low, 2 margin high. In a margin mode each read is a load and then a
    // verify in that mode, and the margin reading is the loaded bit turned by margin_fail.
    int mode;

    initial begin
        if (!$value$plusargs("mode=%d", mode)) mode = 0;
        if (mode < 0 || mode > 2) $fatal(1, "model_threshold: mode %0d is not 0, 1 or 2", mode);
    end

    task automatic request_sequence(input logic [1:0] request);
        @(negedge clk) begin
            margin = request;
            load   = 1'b1;
        end
        wait (busy === 1'b1);
        @(negedge clk) load = 1'b0;
        wait (busy === 1'b0);
        margin = 2'b00;
        if (valid !== 1'b1) $fatal(1, "model_threshold: valid low after a load");
        if ($isunknown(trim)) $fatal(1, "model_threshold: unknown bits after a load");
    endtask

    // Reads intact and blown words before the cell under test, as the transistor bench does.
    task automatic read_once(input real ohms, output logic bit_read);
        dut.set_fuse(WORD, COLUMN, ohms);
        request_sequence(2'b00);
        bit_read = trim[16*WORD + COLUMN];
        if (mode != 0) begin
            request_sequence(2'(mode));
            if (margin_q !== 2'(mode) || $isunknown(margin_fail))
                $fatal(1, "model_threshold: the verify in mode %0d did not run", mode);
            bit_read = bit_read ^ margin_fail;
        end
    endtask

    initial begin
        logic blown;

        dut.set_word(0, 16'h0000, 200e3, 2e3);
        dut.set_word(1, 16'hffff, 200e3, 2e3);
        #(3 * PERIOD) rst_n = 1'b1;
        wait (valid === 1'b1);

        // BISECTION
        low  = 1e3;
        high = 1e6;
        read_once(low, blown);
        if (blown) $fatal(1, "model_threshold: %0g ohm reads blown", low);
        read_once(high, blown);
        if (!blown) $fatal(1, "model_threshold: %0g ohm reads intact", high);
        repeat (STEPS) begin
            middle = $sqrt(low * high);
            read_once(middle, blown);
            if (blown) high = middle;
            else       low  = middle;
        end

        // The loads must give the threshold that the equations give.
        equation = dut.core.mode_threshold_ohm(mode == 1, mode == 2);
        if (equation < low * 0.9999 || equation > high * 1.0001)
            $fatal(1, "model_threshold: loads give %0g to %0g ohm, the equations %0g ohm", low, high, equation);
        $display("threshold_kohm = %0.4f", $sqrt(low * high) / 1e3);
        $finish;
    end

    initial begin
        #1ms $fatal(1, "model_threshold: no result after 1 ms");
    end

endmodule
