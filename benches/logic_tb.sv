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
    logic [1:0]   margin = 2'b00, margin_q;
    logic         busy, valid, margin_fail;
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
    string checked_names [$];
    int    checked_counts [$];

    function automatic void check(input string name, input bit pass, input string detail);
        int found;
        found = -1;
        for (int k = 0; k < checked_names.size(); k++)
            if (checked_names[k] == name) found = k;
        if (found < 0) begin
            checked_names.push_back(name);
            checked_counts.push_back(1);
        end else
            checked_counts[found]++;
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

    // BUSY, VALID, PD AND THE REFERENCE SWITCHES
    // Every change is judged a picosecond later, once the edge has settled. sequence_mode
    // is the mode that the bench expects of the running or next sequence.
    bit         monitoring;
    logic [1:0] sequence_mode = 2'b00;
    logic       busy_last, valid_last;
    bit         reset_in_load;
    int         busy_rises, valid_rises, sequences_checked;
    realtime    load_start, load_end;

    always @(posedge busy) load_start = $realtime;
    always @(negedge busy) load_end = $realtime;
    always @(negedge rst_n) reset_in_load = busy === 1'b1;

    always @(busy or valid or dut.pd or dut.rd or dut.mlo or dut.mhi) begin
        #0.001;
        if (monitoring) sequence_step();
    end

    function automatic bit full_load();
        return load_end - load_start > (BUSY_CYCLES - 0.01) * PERIOD
            && load_end - load_start < (BUSY_CYCLES + 0.01) * PERIOD;
    endfunction

    function automatic bit verifying();
        return sequence_mode == 2'b01 || sequence_mode == 2'b10;
    endfunction

    task automatic sequence_step();
        string      at;
        logic [5:0] controls;

        // Icarus 13 misreads $isunknown of a concatenation passed as an argument, so the
        // bits are gathered first.
        at       = $sformatf("at %0.3f ns", $realtime);
        controls = {busy, valid, dut.pd, dut.rd, dut.mlo, dut.mhi};
        check("busy_valid_sequence", !$isunknown(controls), {"busy, valid, pd, rd, mlo or mhi unknown ", at});
        check("busy_valid_sequence", busy !== 1'b1 || valid === verifying(),
              verifying() ? {"valid low during a verify ", at} : {"busy and valid high together in a load ", at});
        check("busy_valid_sequence", dut.pd === !busy, {"pd is not the inverse of busy ", at});
        check("busy_valid_sequence", busy === 1'b1 || dut.rd === 1'b0, {"rd high while busy is low ", at});

        check("margin_switches", dut.pd !== 1'b1 || (dut.mlo === 1'b0 && dut.mhi === 1'b0),
              {"mlo or mhi high while pd is high ", at});
        check("margin_switches", dut.mlo === (busy === 1'b1 && sequence_mode == 2'b01),
              $sformatf("mlo %b with busy %b in a sequence of mode %b %s", dut.mlo, busy, sequence_mode, at));
        check("margin_switches", dut.mhi === (busy === 1'b1 && sequence_mode == 2'b10),
              $sformatf("mhi %b with busy %b in a sequence of mode %b %s", dut.mhi, busy, sequence_mode, at));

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
        check(name, busy === 1'b0,        $sformatf("busy %b in reset", busy));
        check(name, valid === 1'b0,       $sformatf("valid %b in reset", valid));
        check(name, trim === '0,          "trim not cleared in reset");
        check(name, dut.pd === 1'b1,      $sformatf("pd %b in reset", dut.pd));
        check(name, dut.rd === 1'b0,      $sformatf("rd %b in reset", dut.rd));
        check(name, dut.wl_n === '1,      $sformatf("wl_n %b in reset", dut.wl_n));
        check(name, dut.mlo === 1'b0,     $sformatf("mlo %b in reset", dut.mlo));
        check(name, dut.mhi === 1'b0,     $sformatf("mhi %b in reset", dut.mhi));
        check(name, margin_fail === 1'b0, $sformatf("margin_fail %b in reset", margin_fail));
        check(name, margin_q === 2'b00,   $sformatf("margin_q %b in reset", margin_q));
    endtask

    // Releases rst_n 10 ns after a rising edge and expects the boot load on the third edge.
    task automatic release_reset(input string name);
        @(posedge clk);
        #10 rst_n = 1'b1;
        await_busy(name, "reset release");
    endtask

    // TRIM AND VALID THROUGH A VERIFY
    bit           holding;
    string        held_case;
    logic [255:0] trim_held;

    always @(trim or valid) begin
        #0.001;
        if (holding) begin
            check(held_case, trim === trim_held, $sformatf("trim changed during a verify at %0.3f ns", $realtime));
            check(held_case, valid === 1'b1, $sformatf("valid %b during a verify at %0.3f ns", valid, $realtime));
        end
    end

    always @(posedge clk) begin
        #0.001;
        if (holding) begin
            check(held_case, trim === trim_held,
                  $sformatf("trim differs from its value before the verify at the clock edge at %0.3f ns", $realtime));
            check(held_case, valid === 1'b1, $sformatf("valid %b at the clock edge at %0.3f ns of a verify", valid, $realtime));
        end
    end

    // VERIFIES
    int low_verifies, high_verifies, mlo_rises, mhi_rises;

    always @(posedge dut.mlo) mlo_rises++;
    always @(posedge dut.mhi) mhi_rises++;

    // Sets margin a clock cycle ahead of the request and checks that the verify leaves trim
    // and valid alone and gives the expected result. With cycles_held above 0, load stays
    // high that many cycles past the end of the verify.
    task automatic verify(input string name, input logic [1:0] mode, input logic fail, input int cycles_held = 0);
        int rises_before;

        margin        = mode;
        sequence_mode = mode;
        rises_before  = busy_rises;
        @(posedge clk);
        trim_held = trim;
        held_case = name;
        holding   = 1'b1;

        @(posedge clk);
        #10 load = 1'b1;
        await_busy(name, "verify request");
        check(name, margin_fail === 1'b0, "margin_fail not cleared as the verify started");
        check(name, margin_q === mode, $sformatf("margin_q %b as the verify started, expected %b", margin_q, mode));
        if (cycles_held == 0) @(negedge clk) load = 1'b0;
        finish_load(name);
        holding = 1'b0;
        if (cycles_held > 0) begin
            repeat (cycles_held) @(posedge clk);
            @(negedge clk) load = 1'b0;
            repeat (8) @(posedge clk);
        end

        check(name, busy_rises == rises_before + 1, $sformatf("%0d sequences for one verify request", busy_rises - rises_before));
        check(name, trim === trim_held, "trim changed by the verify");
        check(name, margin_fail === fail,
              $sformatf("margin_fail %b after a verify in mode %b, expected %b", margin_fail, mode, fail));
        check(name, margin_q === mode, $sformatf("margin_q %b after a verify in mode %b", margin_q, mode));
        if (mode == 2'b01) low_verifies++;
        else               high_verifies++;
        margin        = 2'b00;
        sequence_mode = 2'b00;
    endtask

    // Threshold of one cell alone on its bit line with the reference resistor at
    // r_reference, from the core model's equations and parameters.
    function automatic real threshold_at(input real r_reference);
        real flip;
        flip = dut.core.v_clamp / (r_reference + dut.core.r_access_ref)
             - (dut.core.i_error_a - dut.core.i_error_b) / 2.0;
        return (dut.core.v_clamp + dut.core.dv_clamp) / flip - dut.core.r_access;
    endfunction

    // CASES
    initial begin : cases
        int          rises_before, valid_rises_before, seed, missed, cycle;
        static int   ignored_requests [3] = '{2, 9, 16};  // cycles after the rise of busy
        real         threshold, phase, wake, worst_wake, worst_phase;
        real         threshold_low, threshold_high;
        logic [15:0] word_zero;
        logic [1:0]  margin_q_before;
        int          mlo_before;
        realtime     start_before;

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

        // VERIFY AT MARGIN LOW
        // A 13 kOhm fuse reads intact in a load and blown at margin low.
        for (int w = 0; w < 16; w++) set_word(w, distinct_word(w) ^ 16'h0f0f);
        set_fuse(5, 9, 13e3, 1'b0);
        load_and_compare("verify_margin_low");
        verify("verify_margin_low", 2'b01, 1'b1);
        repeat (10) @(posedge clk);
        #1;
        check("verify_margin_low", margin_fail === 1'b1 && margin_q === 2'b01,
              $sformatf("margin_fail %b, margin_q %b ten cycles after the verify", margin_fail, margin_q));
        compare_trim("verify_margin_low");

        // VERIFY AT MARGIN HIGH
        // The next load clears margin_fail and leaves margin_q alone.
        for (int w = 0; w < 16; w++) set_word(w, distinct_word(w) ^ 16'hf00f);
        request_load("verify_margin_high_pass", 10.0);
        check("verify_margin_high_pass", margin_fail === 1'b0, "margin_fail not cleared as a load started");
        finish_load("verify_margin_high_pass");
        compare_trim("verify_margin_high_pass");
        check("verify_margin_high_pass", margin_fail === 1'b0 && margin_q === 2'b01,
              $sformatf("margin_fail %b, margin_q %b after a load that followed a failed verify at margin low",
                        margin_fail, margin_q));
        verify("verify_margin_high_pass", 2'b10, 1'b0);
        compare_trim("verify_margin_high_pass");

        // A 30 kOhm fuse reads blown in a load and intact at margin high. The second verify,
        // with the fuse at 200 kOhm, must clear the failure as it starts.
        set_fuse(11, 3, 30e3, 1'b1);
        load_and_compare("verify_margin_high_fail");
        verify("verify_margin_high_fail", 2'b10, 1'b1);
        set_fuse(11, 3, BLOWN, 1'b1);
        verify("verify_margin_high_fail", 2'b10, 1'b0);
        compare_trim("verify_margin_high_fail");

        // RESERVED MARGIN
        // margin 11 is a normal load, so valid falls, trim changes and margin_q stays.
        set_fuse(11, 3, 30e3, 1'b1);
        verify("reserved_margin", 2'b10, 1'b1);
        for (int w = 0; w < 16; w++) set_word(w, ~distinct_word(w));
        margin = 2'b11;
        valid_rises_before = valid_rises;
        request_load("reserved_margin", 10.0);
        finish_load("reserved_margin");
        compare_trim("reserved_margin");
        check("reserved_margin", valid_rises == valid_rises_before + 1,
              $sformatf("valid rose %0d times in a load with margin 11", valid_rises - valid_rises_before));
        check("reserved_margin", margin_fail === 1'b0 && margin_q === 2'b10,
              $sformatf("margin_fail %b, margin_q %b after a load with margin 11", margin_fail, margin_q));
        margin = 2'b00;

        // MARGIN CHANGED DURING A SEQUENCE
        // Word 7 holds a 13 kOhm fuse, which a read at margin low would take as blown.
        for (int w = 0; w < 16; w++) set_word(w, distinct_word(w) ^ 16'h5aa5);
        set_fuse(7, 12, 13e3, 1'b0);
        margin_q_before    = margin_q;
        valid_rises_before = valid_rises;
        request_load("margin_change_during_load", 10.0);
        repeat (2) @(posedge clk);
        #7 margin = 2'b01;
        repeat (6) @(posedge clk);
        #7 margin = 2'b10;
        finish_load("margin_change_during_load");
        compare_trim("margin_change_during_load");
        check("margin_change_during_load", valid_rises == valid_rises_before + 1,
              $sformatf("valid rose %0d times in a load with margin changed during it", valid_rises - valid_rises_before));
        check("margin_change_during_load", margin_fail === 1'b0 && margin_q === margin_q_before,
              $sformatf("margin_fail %b, margin_q %b after a load with margin changed during it", margin_fail, margin_q));
        margin = 2'b00;
        fork
            verify("margin_change_during_load", 2'b01, 1'b1);
            begin
                wait (busy === 1'b1);
                repeat (3) @(posedge clk);
                #7 margin = 2'b10;
                repeat (5) @(posedge clk);
                #7 margin = 2'b00;
                repeat (5) @(posedge clk);
                #7 margin = 2'b11;
            end
        join
        compare_trim("margin_change_during_load");

        // VERIFY WITHOUT VALID
        // Outside a load, valid is low only in the cycle in which the boot load starts, and
        // a request then joins the boot load. The bench forces valid low to show that a
        // verify request is dropped. A released variable keeps its forced value, so a load
        // follows to set valid again.
        monitoring   = 1'b0;
        start_before = load_start;
        mlo_before   = mlo_rises;
        margin       = 2'b01;
        @(negedge clk);
        force dut.sequencer.valid = 1'b0;
        @(posedge clk);
        #10 load = 1'b1;
        repeat (3 * SYNC_EDGES) @(posedge clk);
        #1;
        check("verify_without_valid", busy === 1'b0 && load_start == start_before,
              $sformatf("busy rose after a verify request with valid low, and is %b", busy));
        check("verify_without_valid", mlo_rises == mlo_before, "mlo rose after a verify request with valid low");
        @(negedge clk) load = 1'b0;
        release dut.sequencer.valid;
        margin = 2'b00;
        #1;
        busy_last  = busy;
        valid_last = valid;
        monitoring = 1'b1;
        for (int w = 0; w < 16; w++) set_word(w, distinct_word(w) ^ 16'h3333);
        load_and_compare("verify_without_valid");

        // THRESHOLDS OF EACH MODE
        // Fuses 2 % inside each threshold, then one fuse a word 2 % across it. At margin low,
        // intact fuses sit at 0.98 times its threshold and blown ones 2 % above the normal
        // threshold; at margin high, blown fuses at 1.02 times its threshold and intact ones
        // 2 % below the normal threshold.
        threshold      = dut.core.threshold_ohm();
        threshold_low  = threshold_at(dut.core.r_ref_low);
        threshold_high = threshold_at(dut.core.r_ref_high);
        $display("Read thresholds of the model: %0.3f kOhm normal, %0.3f at margin low, %0.3f at margin high.",
                 threshold / 1e3, threshold_low / 1e3, threshold_high / 1e3);
        check("margin_thresholds", threshold_at(dut.core.r_ref) > 0.999999 * threshold
                                   && threshold_at(dut.core.r_ref) < 1.000001 * threshold,
              $sformatf("the bench's normal threshold %0.3f kOhm is not the model's", threshold_at(dut.core.r_ref) / 1e3));

        for (int k = 0; k < 256; k++) begin
            logic high;
            high = ((k / 16 + k % 16) % 2) == 1;
            set_fuse(k / 16, k % 16, high ? threshold * 1.02 : threshold_low * 0.98, high);
        end
        load_and_compare("margin_thresholds");
        verify("margin_thresholds", 2'b01, 1'b0);
        for (int w = 0; w < 16; w++) begin
            set_fuse(w, (5 * w) % 16, threshold_low * 1.02, 1'b0);
            verify("margin_thresholds", 2'b01, 1'b1);
            set_fuse(w, (5 * w) % 16, threshold_low * 0.98, 1'b0);
        end
        verify("margin_thresholds", 2'b01, 1'b0);

        for (int k = 0; k < 256; k++) begin
            logic high;
            high = ((k / 16 + k % 16) % 2) == 1;
            set_fuse(k / 16, k % 16, high ? threshold_high * 1.02 : threshold * 0.98, high);
        end
        load_and_compare("margin_thresholds");
        verify("margin_thresholds", 2'b10, 1'b0);
        for (int w = 0; w < 16; w++) begin
            set_fuse(w, (5 * w + 1) % 16, threshold_high * 0.98, 1'b1);
            verify("margin_thresholds", 2'b10, 1'b1);
            set_fuse(w, (5 * w + 1) % 16, threshold_high * 1.02, 1'b1);
        end
        verify("margin_thresholds", 2'b10, 1'b0);
        compare_trim("margin_thresholds");

        // LOAD HELD HIGH
        // One load and one verify, each with load high from the request to 60 cycles past
        // its end, and nothing when load falls.
        for (int w = 0; w < 16; w++) set_word(w, distinct_word(w) ^ 16'hcccc);
        rises_before = busy_rises;
        @(posedge clk);
        #10 load = 1'b1;
        await_busy("load_held", "request");
        finish_load("load_held");
        repeat (60) @(posedge clk);
        check("load_held", busy_rises == rises_before + 1,
              $sformatf("%0d loads with load held high 60 cycles past the end", busy_rises - rises_before));
        @(negedge clk) load = 1'b0;
        repeat (8) @(posedge clk);
        check("load_held", busy_rises == rises_before + 1,
              $sformatf("%0d loads once load fell", busy_rises - rises_before));
        compare_trim("load_held");
        set_fuse(2, 14, 30e3, 1'b1);
        load_and_compare("load_held");
        verify("load_held", 2'b10, 1'b1, 60);

        // RESET RETURNS TO NORMAL
        // Reset with margin_fail and margin_q set, margin held at 01 through reset and after
        // it: the boot load is a normal load, and the next request a verify.
        for (int w = 0; w < 16; w++) set_word(w, distinct_word(w) ^ 16'h6996);
        set_fuse(9, 1, 13e3, 1'b0);
        load_and_compare("reset_to_normal");
        verify("reset_to_normal", 2'b01, 1'b1);
        check("reset_to_normal", margin_fail === 1'b1, "margin_fail low before the reset");
        margin = 2'b01;
        @(posedge clk);
        #20 rst_n = 1'b0;
        #1;
        check_reset_values("reset_to_normal");
        repeat (3) @(posedge clk);
        check_reset_values("reset_to_normal");
        rises_before       = busy_rises;
        valid_rises_before = valid_rises;
        release_reset("reset_to_normal");
        finish_load("reset_to_normal");
        compare_trim("reset_to_normal");
        check("reset_to_normal", busy_rises == rises_before + 1 && valid_rises == valid_rises_before + 1,
              $sformatf("%0d loads and %0d rises of valid after the release, expected 1 and 1",
                        busy_rises - rises_before, valid_rises - valid_rises_before));
        check("reset_to_normal", margin_fail === 1'b0 && margin_q === 2'b00,
              $sformatf("margin_fail %b, margin_q %b after the boot load with margin 01", margin_fail, margin_q));
        verify("reset_to_normal", 2'b01, 1'b1);
        compare_trim("reset_to_normal");

        // SEQUENCE COVERAGE
        // The monitor must have judged the end of every load above but the one cut by reset.
        check("busy_valid_sequence", sequences_checked == busy_rises - 1,
              $sformatf("%0d load ends judged of %0d loads", sequences_checked, busy_rises));
        check("margin_switches", mlo_rises == low_verifies && mhi_rises == high_verifies,
              $sformatf("mlo rose %0d times in %0d verifies at margin low, mhi %0d times in %0d at margin high",
                        mlo_rises, low_verifies, mhi_rises, high_verifies));

        // SUMMARY
        for (int k = 0; k < checked_names.size(); k++)
            $display("Check %s: %0d comparisons", checked_names[k], checked_counts[k]);
        $display("failures = %0d", failed_names.size());
        for (int k = 0; k < failed_names.size(); k++)
            $display("Failed check %s: %s (%0d failed comparisons)", failed_names[k], failed_details[k], failed_counts[k]);
        $finish;
    end

    initial begin
        #1ms $fatal(1, "logic_tb: no end after 1 ms");
    end

endmodule
