// Self-checking testbench of the sequencer and shadow register around the macro model.

`timescale 1ns/1ps

module logic_tb;

    localparam real PERIOD      = 50.0;    // ns, 20 MHz
    localparam real WAKE_LIMIT  = 500.0;   // ns, request to word 0 in trim
    localparam int  BUSY_CYCLES = 20;
    localparam int  SYNC_EDGES  = 3;       // rising edges from a request to the rise of busy
    localparam real BLOWN       = 200e3;   // ohm
    localparam real INTACT      = 2e3;     // ohm
    localparam int  SEED        = 1867;

    real          vdda = 1.8, vssa = 0.0, vccd = 1.8, vssd = 0.0, ibias, i_vdda;
    logic         clk = 1'b0, rst_n = 1'b0, load = 1'b0;
    logic         busy, valid;
    logic [255:0] trim;
    logic [255:0] expected;  // what the fuses should read

    skifuse_model dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // The radio sources the bias only while busy is high.
    assign ibias = busy ? 10e-6 : 0.0;

    // CHECK RECORD
    string failed_names [$];
    string failed_details [$];
    int    failed_counts [$];

    function automatic void check(input string name, input bit pass, input string detail);
        if (pass) return;
        for (int k = 0; k < failed_names.size(); k++)
            if (failed_names[k] == name) begin
                failed_counts[k]++;
                return;
            end
        failed_names.push_back(name);
        failed_details.push_back(detail);
        failed_counts.push_back(1);
    endfunction

    // CLOCK EDGES
    int      edges;
    realtime last_edge;

    always @(posedge clk) begin
        edges++;
        last_edge = $realtime;
    end

    // BUSY, VALID AND PD
    // Every change is judged a picosecond later, once the edge has settled.
    bit      monitoring;
    logic    busy_last, valid_last;
    bit      reset_in_load;
    int      busy_rises, valid_rises, sequences_checked;
    realtime load_start, load_end;

    always @(posedge busy) load_start = $realtime;
    always @(negedge busy) load_end = $realtime;
    always @(negedge rst_n) reset_in_load = busy === 1'b1;

    always @(busy or valid or dut.pd or dut.rd) begin
        #0.001;
        if (monitoring) sequence_step();
    end

    function automatic bit full_load();
        return load_end - load_start > (BUSY_CYCLES - 0.01) * PERIOD
            && load_end - load_start < (BUSY_CYCLES + 0.01) * PERIOD;
    endfunction

    task automatic sequence_step();
        string      at;
        logic [3:0] controls;

        // Icarus 13 misreads $isunknown of a concatenation passed as an argument, so the
        // bits are gathered first.
        at       = $sformatf("at %0.3f ns", $realtime);
        controls = {busy, valid, dut.pd, dut.rd};
        check("busy_valid_sequence", !$isunknown(controls), {"busy, valid, pd or rd unknown ", at});
        check("busy_valid_sequence", !(busy === 1'b1 && valid === 1'b1), {"busy and valid high together ", at});
        check("busy_valid_sequence", dut.pd === !busy, {"pd is not the inverse of busy ", at});
        check("busy_valid_sequence", busy === 1'b1 || dut.rd === 1'b0, {"rd high while busy is low ", at});

        if (busy === 1'b1 && busy_last === 1'b0) begin
            busy_rises++;
            reset_in_load = 1'b0;
            check("busy_valid_sequence", $realtime - last_edge < 0.01, {"busy rose away from a rising clock edge ", at});
        end

        if (busy === 1'b0 && busy_last === 1'b1 && !reset_in_load) begin
            sequences_checked++;
            check("busy_valid_sequence", valid === 1'b1, {"valid stayed low as busy fell ", at});
            check("busy_valid_sequence", full_load(),
                  $sformatf("busy high for %0.1f ns, expected %0d cycles, %s", load_end - load_start, BUSY_CYCLES, at));
        end

        if (valid === 1'b1 && valid_last === 1'b0) begin
            valid_rises++;
            check("busy_valid_sequence", busy_last === 1'b1 && busy === 1'b0, {"valid rose without the end of a load ", at});
        end

        if (valid === 1'b0 && valid_last === 1'b1)
            check("busy_valid_sequence", busy === 1'b1 || rst_n === 1'b0, {"valid fell without a new load or a reset ", at});

        busy_last  = busy;
        valid_last = valid;
    endtask

    // FUSES
    task automatic set_word(input int word, input logic [15:0] bits);
        dut.set_word(word, bits, BLOWN, INTACT);
        expected[16*word +: 16] = bits;
    endtask

    task automatic set_fuse(input int word, input int column, input real ohms, input logic bit_read);
        dut.set_fuse(word, column, ohms);
        expected[16*word + column] = bit_read;
    endtask

    function automatic logic [15:0] distinct_word(input int word);
        return 16'(word * 16'h1111) ^ 16'hc35a;
    endfunction

    // LOADS
    int request_edge;
    int strobes, request_strobes;

    always @(posedge dut.rd) strobes++;

    // Raises load a given time after a rising clock edge and holds it until busy rises.
    task automatic request_load(input string name, input real phase);
        @(posedge clk);
        #(phase) load = 1'b1;
        await_busy(name, "request");
        @(negedge clk) load = 1'b0;
    endtask

    // Waits for the rise of busy after a request and checks the edge it came on.
    task automatic await_busy(input string name, input string request);
        request_edge    = edges;
        request_strobes = strobes;

        fork
            wait (busy === 1'b1);
            #(10 * PERIOD);
        join_any
        disable fork;

        check(name, busy === 1'b1, $sformatf("busy did not rise within 10 cycles of the %s", request));
        if (busy === 1'b1)
            check(name, edges - request_edge == SYNC_EDGES,
                  $sformatf("busy rose on rising edge %0d after the %s, expected edge %0d",
                            edges - request_edge, request, SYNC_EDGES));
    endtask

    task automatic finish_load(input string name);
        fork
            wait (busy === 1'b0);
            #(2 * BUSY_CYCLES * PERIOD);
        join_any
        disable fork;

        check(name, busy === 1'b0, "busy still high 40 cycles into the load");
        check(name, full_load(),
              $sformatf("busy high for %0.1f ns, expected %0d cycles", load_end - load_start, BUSY_CYCLES));
        check(name, strobes - request_strobes == 16,
              $sformatf("%0d read strobes in the load, expected 16", strobes - request_strobes));
        #1;
        check(name, valid === 1'b1, "valid low after the load");
    endtask

    task automatic compare_trim(input string name);
        for (int w = 0; w < 16; w++)
            check(name, trim[16*w +: 16] === expected[16*w +: 16],
                  $sformatf("word %0d reads %h, expected %h", w, trim[16*w +: 16], expected[16*w +: 16]));
    endtask

    task automatic load_and_compare(input string name);
        request_load(name, 10.0);
        finish_load(name);
        compare_trim(name);
    endtask

    task automatic check_reset_values(input string name);
        check(name, busy === 1'b0,   $sformatf("busy %b in reset", busy));
        check(name, valid === 1'b0,  $sformatf("valid %b in reset", valid));
        check(name, trim === '0,     "trim not cleared in reset");
        check(name, dut.pd === 1'b1, $sformatf("pd %b in reset", dut.pd));
        check(name, dut.rd === 1'b0, $sformatf("rd %b in reset", dut.rd));
        check(name, dut.wl_n === '1, $sformatf("wl_n %b in reset", dut.wl_n));
    endtask

    // Releases rst_n 10 ns after a rising edge and expects the boot load on the third edge.
    task automatic release_reset(input string name);
        @(posedge clk);
        #10 rst_n = 1'b1;
        await_busy(name, "reset release");
    endtask

    // CASES
    initial begin : cases
        int          rises_before, valid_rises_before, seed, missed, cycle;
        static int   ignored_requests [3] = '{2, 9, 16};  // cycles after the rise of busy
        real         threshold, phase, wake, worst_wake, worst_phase;
        logic [15:0] word_zero;

        // BOOT AFTER RESET
        for (int w = 0; w < 16; w++) set_word(w, 16'ha5a5 ^ 16'(w * 16'h0203));
        repeat (3) @(posedge clk);
        #1;
        check_reset_values("boot_after_reset");
        busy_last  = busy;
        valid_last = valid;
        monitoring = 1'b1;

        release_reset("boot_after_reset");
        finish_load("boot_after_reset");
        compare_trim("boot_after_reset");
        check("boot_after_reset", busy_rises == 1, $sformatf("%0d loads after the release, expected 1", busy_rises));

        // LOAD REQUEST
        for (int w = 0; w < 16; w++) set_word(w, ~expected[16*w +: 16]);
        rises_before = busy_rises;
        load_and_compare("load_request");
        check("load_request", busy_rises == rises_before + 1,
              $sformatf("%0d loads for one request", busy_rises - rises_before));

        // REQUEST DURING A LOAD
        // Pulses are placed 2, 9 and 16 cycles into the load and kept clear of its end. A
        // request in the last two cycles reaches the sequencer after busy has fallen, so it
        // starts a new load.
        for (int w = 0; w < 16; w++) set_word(w, 16'h3c3c ^ 16'(w * 16'h0f01));
        rises_before       = busy_rises;
        valid_rises_before = valid_rises;
        request_load("request_during_load", 10.0);
        cycle = 0;
        foreach (ignored_requests[k]) begin
            repeat (ignored_requests[k] - cycle) @(posedge clk);
            #10 load = 1'b1;
            @(posedge clk) #10 load = 1'b0;
            cycle = ignored_requests[k] + 1;
        end
        finish_load("request_during_load");
        repeat (8) @(posedge clk);
        check("request_during_load", busy_rises == rises_before + 1,
              $sformatf("%0d loads for one request and three ignored ones", busy_rises - rises_before));
        check("request_during_load", valid_rises == valid_rises_before + 1,
              $sformatf("valid rose %0d times", valid_rises - valid_rises_before));
        check("request_during_load", valid === 1'b1 && busy === 1'b0, "valid or busy moved after the load");
        compare_trim("request_during_load");

        // RESET DURING A LOAD
        for (int w = 0; w < 16; w++) set_word(w, 16'h9617 ^ 16'(w * 16'h1021));
        request_load("reset_during_load", 10.0);
        repeat (9) @(posedge clk);
        #20 rst_n = 1'b0;
        #1;
        check_reset_values("reset_during_load");
        repeat (3) @(posedge clk);
        check_reset_values("reset_during_load");

        for (int w = 0; w < 16; w++) set_word(w, ~expected[16*w +: 16]);
        rises_before = busy_rises;
        release_reset("reset_during_load");
        finish_load("reset_during_load");
        compare_trim("reset_during_load");
        check("reset_during_load", busy_rises == rises_before + 1,
              $sformatf("%0d loads after the release, expected 1", busy_rises - rises_before));

        // DISTINCT WORDS
        for (int w = 0; w < 16; w++) set_word(w, distinct_word(w));
        load_and_compare("distinct_words");

        // RANDOM PATTERN
        // Resistances are drawn as well, intact 1.5 to 2.5 kOhm and blown 200 kOhm to 1 MOhm.
        seed = SEED;
        repeat (4) begin
            for (int k = 0; k < 256; k++) begin
                logic bit_read;
                real  ohms;
                bit_read = $random(seed);
                ohms = bit_read ? 200e3 + 800e3 * ($unsigned($random(seed)) % 1000) / 999.0
                                : 1.5e3 + 1e3 * ($unsigned($random(seed)) % 1000) / 999.0;
                set_fuse(k / 16, k % 16, ohms, bit_read);
            end
            load_and_compare("random_pattern");
        end

        // MARGINAL FUSES
        // A checkerboard 2 % either side of the model's threshold, then its inverse.
        threshold = dut.core.threshold_ohm();
        $display("Read threshold of the model: %0.3f kOhm.", threshold / 1e3);
        for (int inverse = 0; inverse < 2; inverse++) begin
            for (int k = 0; k < 256; k++) begin
                logic high;
                high = ((k / 16 + k % 16 + inverse) % 2) == 1;
                set_fuse(k / 16, k % 16, threshold * (high ? 1.02 : 0.98), high);
            end
            load_and_compare("marginal_fuses");
        end

        // WAKE-UP
        // Word 0 is set to the inverse of what trim holds, so that every load changes it.
        // Requests are placed half a nanosecond off the grid to avoid a tie with a clock edge.
        for (int w = 0; w < 16; w++) set_word(w, distinct_word(w));
        worst_wake  = 0.0;
        worst_phase = 0.0;
        missed      = 0;
        for (int step = 0; step < 50; step++) begin
            phase     = step + 0.5;
            word_zero = $isunknown(trim[15:0]) ? 16'haaaa : ~trim[15:0];
            set_word(0, word_zero);

            @(posedge clk);
            #(phase) load = 1'b1;
            wake            = $realtime;
            request_strobes = strobes;
            fork
                wait (trim[15:0] === word_zero);
                #(4 * WAKE_LIMIT);
            join_any
            disable fork;
            wake = $realtime - wake;
            if (trim[15:0] !== word_zero) missed++;

            check("wake_up", trim[15:0] === word_zero,
                  $sformatf("word 0 not captured within %0.0f ns of a request %0.1f ns after a rising edge",
                            4 * WAKE_LIMIT, phase));
            check("wake_up", wake <= WAKE_LIMIT,
                  $sformatf("word 0 captured %0.1f ns after a request %0.1f ns after a rising edge", wake, phase));
            if (wake > worst_wake) begin
                worst_wake  = wake;
                worst_phase = phase;
            end

            @(negedge clk) load = 1'b0;
            finish_load("wake_up");
            compare_trim("wake_up");
        end
        if (missed > 0)
            $display("Wake-up, load request to word 0 in trim: word 0 missed after %0d of 50 requests.", missed);
        else
            $display("Wake-up, load request to word 0 in trim: worst %0.1f ns, with the request %0.1f ns after a rising edge.",
                     worst_wake, worst_phase);

        // SEQUENCE COVERAGE
        // The monitor must have judged the end of every load above but the one cut by reset.
        check("busy_valid_sequence", sequences_checked == busy_rises - 1,
              $sformatf("%0d load ends judged of %0d loads", sequences_checked, busy_rises));

        // SUMMARY
        $display("failures = %0d", failed_names.size());
        for (int k = 0; k < failed_names.size(); k++)
            $display("Failed check %s: %s (%0d failed comparisons)", failed_names[k], failed_details[k], failed_counts[k]);
        $finish;
    end

    initial begin
        #1ms $fatal(1, "logic_tb: no end after 1 ms");
    end

endmodule
