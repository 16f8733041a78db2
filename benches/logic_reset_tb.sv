// Reset test of skifuse_logic, run on the RTL and on the synthesised netlist.

`timescale 1ns/1ps

module logic_reset_tb;

    localparam real PERIOD       = 50.0;   // ns, 20 MHz
    localparam real ASSERT_TIME  = 135.0;  // ns
    localparam real SETTLE       = 5.0;    // ns
    localparam int  RESET_CYCLES = 10;
    localparam int  RUN_CYCLES   = 100;
    localparam int  WIDTH        = 282;    // output bits

    logic         clk = 1'b0, rst_n = 1'b1, load = 1'b0;
    logic [1:0]   margin = 2'b00;
    logic [15:0]  dout = 16'h4e29;
    logic         pd, rd, mlo, mhi, busy, valid, margin_fail;
    logic [1:0]   margin_q;
    logic [16:0]  wl_n;
    logic [255:0] trim;

    logic [WIDTH-1:0] outputs, unknown;
    bit               sampling;
    int               loads, low_verifies, high_verifies;

    skifuse_logic dut (.*);

    assign outputs = {margin_q, margin_fail, mhi, mlo, pd, rd, wl_n, busy, valid, trim};

    // STIMULUS
    // load toggles off the clock grid, so requests land at every phase, in reset and after it.
    // margin steps through its four values on another period, so loads and verifies of
    // both modes follow.
    always #(PERIOD / 2) clk = ~clk;
    always #37 load = ~load;
    always #131 margin = margin + 2'd1;
    always @(negedge clk) dout <= dout * 16'd5 + 16'h3b1d;

    always @(posedge busy) loads++;
    always @(posedge mlo) low_verifies++;
    always @(posedge mhi) high_verifies++;

    // SAMPLING
    // Every value the outputs take is judged once its time step has settled.
    task automatic sample();
        logic [WIDTH-1:0] now;
        now = outputs;
        if ($isunknown(now))
            for (int k = 0; k < WIDTH; k++)
                if ($isunknown(now[k])) unknown[k] = 1'b1;
    endtask

    always @(outputs) begin
        #0.001;
        if (sampling) sample();
    end

    function automatic string bit_name(input int k);
        if (k < 256)  return $sformatf("trim[%0d]", k);
        if (k == 256) return "valid";
        if (k == 257) return "busy";
        if (k < 275)  return $sformatf("wl_n[%0d]", k - 258);
        if (k == 275) return "rd";
        if (k == 276) return "pd";
        if (k == 277) return "mlo";
        if (k == 278) return "mhi";
        if (k == 279) return "margin_fail";
        return $sformatf("margin_q[%0d]", k - 280);
    endfunction

    initial begin
        int count;

        // Reset is asserted while clk is high, when the gate latch is closed.
        unknown = '0;
        #(ASSERT_TIME) rst_n = 1'b0;

        // Each cell of the netlist takes a unit delay and the reset tree is a few cells deep,
        // so sampling starts a short settling time after the assertion.
        #(SETTLE);
        sampling = 1'b1;
        sample();

        repeat (RESET_CYCLES) @(posedge clk);
        #10 rst_n = 1'b1;
        repeat (RUN_CYCLES) @(posedge clk);
        sampling = 1'b0;

        // A logic that never loads leaves its outputs at their reset values, which
        // would pass without showing anything.
        if (loads == 0) $fatal(1, "reset test: no load began after the release of reset");
        if (low_verifies == 0 || high_verifies == 0)
            $fatal(1, "reset test: %0d verifies at margin low and %0d at margin high, expected some of each",
                   low_verifies, high_verifies);

        count = 0;
        for (int k = 0; k < WIDTH; k++) count += unknown[k];
        $display("Unknown output bits after reset: %0d of %0d, in %0d sequences, %0d of them verifies at margin low and %0d at margin high",
                 count, WIDTH, loads, low_verifies, high_verifies);
        for (int k = WIDTH - 1; k >= 0; k--)
            if (unknown[k]) $display("Unknown after reset: %s", bit_name(k));
        $finish;
    end

endmodule
