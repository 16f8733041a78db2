// Runs the model through one boot load of the all-intact array and averages its supply current.

`timescale 1ns/1ps

module model_load;

    localparam real PERIOD = 50.0;

    real          vdda = 1.8, vssa = 0.0, vccd = 1.8, vssd = 0.0, ibias, i_vdda;
    logic         clk = 1'b0, rst_n = 1'b0, load = 1'b0;
    logic         busy, valid;
    logic [255:0] trim;
    logic [1:0]   margin = 2'b00;
    logic         margin_fail;
    logic [1:0]   margin_q;
    real          charge = 0.0, i_last = 0.0, t_last = 0.0, t_fall = -1.0, t_rise = -1.0;
    logic         awake = 1'b0;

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

    // CHARGE
    // i_vdda steps only at events, so the sum over the steps is the exact integral.
    always @(i_vdda or dut.pd) begin
        if (awake) charge += i_last * ($realtime - t_last);
        if (dut.pd === 1'b0 && !awake) t_fall = $realtime;
        if (dut.pd === 1'b1 && awake)  t_rise = $realtime;
        awake  = dut.pd === 1'b0;
        i_last = i_vdda;
        t_last = $realtime;
    end

    initial begin
        for (int word = 0; word < 16; word++) dut.set_word(word, 16'h0000, 200e3, 2e3);
        #(3 * PERIOD) rst_n = 1'b1;
        wait (valid === 1'b1);
        #(2 * PERIOD);

        if (trim !== '0) $fatal(1, "model_load: the all-intact array read %h", trim);
        if (t_fall < 0 || t_rise <= t_fall) $fatal(1, "model_load: no whole load");
        $display("load_ma = %0.5f", charge / (t_rise - t_fall) * 1e3);
        $display("load_ns = %0.3f", t_rise - t_fall);
        $display("power_down_na = %0.5f", i_vdda * 1e9);
        $finish;
    end

    initial begin
        #1ms $fatal(1, "model_load: no result after 1 ms");
    end

endmodule
