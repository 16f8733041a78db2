// Equation model of the transistor core: 16 current-mode read paths over the fuse array.

`timescale 1ns/1ps

module skifuse_core_model (
    input  real         vdda,   // V, to vssa
    input  real         ibias,  // A, into the pin
    input  logic        pd,
    input  logic        rd,
    input  logic        mlo,    // margin low, the reference at half its value
    input  logic        mhi,    // margin high, the reference at twice its value
    input  logic [16:0] wl_n,   // bit 16 is the reference word line
    output logic [15:0] dout,
    output real         i_vdda  // A
);

    // PARAMETERS
    // Typical corner, as the supply bench found them with the schematic column;
    // load_parameters replaces them.
    real v_clamp      = 0.19487;     // V, reference clamp source at I_ref
    real dv_clamp     = 0.0;         // V, cell clamp source less reference clamp source at equal currents
    real r_ref        = 20.113e3;    // ohm, reference resistor
    real r_ref_low    = 10.070e3;    // ohm, reference resistor at margin low
    real r_ref_high   = 40.170e3;    // ohm, reference resistor at margin high
    real r_access     = 390.8;       // ohm, cell access device at the read current
    real r_access_ref = 390.8;       // ohm, replica access device at the read current
    real i_error_a    = 88.98e-9;    // A, into A with equal mirror inputs, A at the equalise level
    real i_error_b    = 88.99e-9;    // A, into B, likewise
    real t_access     = 11.46;       // ns, word line to dout
    real t_bias       = 200.0;       // ns, bias settling after pd falls
    real i_power_down = 2.0e-9;      // A
    real i_idle       = 1.195e-3;    // A, awake between reads
    real i_read_rest  = 107.0e-6;    // A, timer and word-line drivers while rd is high
    real i_read_column    = 80.31e-6;  // A, one column while rd is high, its cell left out
    real cell_supply_gain = 1.277;     // column supply current per ampere of cell current

    // Supply and bias range in which a read is defined
    localparam real VDDA_MIN  = 1.62;
    localparam real VDDA_MAX  = 1.98;
    localparam real IBIAS_MIN = 5e-6;

    real r_fuse [0:255];  // ohm, word w bit b at 16*w + b
    real t_wake;
    real i_reference, i_flip;

    initial begin
        for (int k = 0; k < 256; k++) r_fuse[k] = 2e3;
        t_wake = 0.0;
        dout = 'x;
    end

    // REFERENCE AND FLIP CURRENTS
    // A gets I_cell - I_ref + i_error_a and B gets I_ref - I_cell + i_error_b, so the latch
    // flips where I_cell = I_ref - (i_error_a - i_error_b) / 2.
    // mlo wins where both are high, as in the reference branch, where its switch shorts the
    // other's segments.
    assign i_reference = v_clamp / ((mlo === 1'b1 ? r_ref_low : mhi === 1'b1 ? r_ref_high : r_ref) + r_access_ref);
    assign i_flip      = i_reference - (i_error_a - i_error_b) / 2.0;

    function automatic real cell_current(input int column, input logic [15:0] rows);
        real current = 0.0;
        for (int word = 0; word < 16; word++)
            if (rows[word]) current += (v_clamp + dv_clamp) / (r_fuse[16*word + column] + r_access);
        return current;
    endfunction

    // Threshold of one cell alone on its bit line
    function automatic real threshold_ohm();
        return (v_clamp + dv_clamp) / i_flip - r_access;
    endfunction

    // The same in a given mode, whatever mlo and mhi hold now
    function automatic real mode_threshold_ohm(input logic low, input logic high);
        real reference;
        reference = v_clamp / ((low ? r_ref_low : high ? r_ref_high : r_ref) + r_access_ref);
        return (v_clamp + dv_clamp) / (reference - (i_error_a - i_error_b) / 2.0) - r_access;
    endfunction

    // SUPPLY CURRENT
    // A read draws each column's own current and its cell current with the mirror copies
    // of it. The read figures hold the read's tail after rd falls, so i_idle is the settled
    // current between reads.
    function automatic real read_current(input logic [15:0] rows);
        real current = i_read_rest;
        for (int column = 0; column < 16; column++)
            current += i_read_column + cell_supply_gain * cell_current(column, rows);
        return current;
    endfunction

    always @* i_vdda = pd ? i_power_down : rd ? read_current(~wl_n[15:0]) : i_idle;

    // READ
    always @(negedge pd) t_wake <= $realtime;

    // The sequencer's first read starts on the clock edge exactly t_bias after pd falls,
    // so the comparison allows a picosecond.
    function automatic logic awake();
        return pd === 1'b0 && $realtime - t_wake >= t_bias - 1e-3
            && vdda >= VDDA_MIN && vdda <= VDDA_MAX && ibias >= IBIAS_MIN;
    endfunction

    // A read starts with the reference word line. dout is unknown where the read was not
    // defined: the bias still settling, a word line moving before the strobe, or rd
    // falling first.
    always @(negedge wl_n[16]) begin : read
        logic [15:0] rows;
        logic        defined;

        rows    = ~wl_n[15:0];
        defined = awake();
        #(t_access);
        if (!defined || !awake() || rd !== 1'b1 || wl_n !== {1'b0, ~rows} || $isunknown(rows))
            dout <= 'x;
        else
            for (int column = 0; column < 16; column++)
                dout[column] <= cell_current(column, rows) < i_flip;  // a blown fuse reads 1
    end

    // PARAMETER FILE
    // One "name = value" line a parameter, in the units above; t_ in ns.
    task automatic load_parameters(input string path);
        int    file, count;
        string line, name, equals;
        real   value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "skifuse_core_model: cannot open %s", path);
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            if (line.len() == 0 || line == "\n") continue;
            count = $sscanf(line, "%s %s %f", name, equals, value);
            if (count != 3 || equals != "=") $fatal(1, "skifuse_core_model: unreadable line in %s: %s", path, line);
            if      (name == "v_clamp")      v_clamp      = value;
            else if (name == "dv_clamp")     dv_clamp     = value;
            else if (name == "r_ref")        r_ref        = value;
            else if (name == "r_ref_low")    r_ref_low    = value;
            else if (name == "r_ref_high")   r_ref_high   = value;
            else if (name == "r_access")     r_access     = value;
            else if (name == "r_access_ref") r_access_ref = value;
            else if (name == "i_error_a")    i_error_a    = value;
            else if (name == "i_error_b")    i_error_b    = value;
            else if (name == "t_access")     t_access     = value;
            else if (name == "t_bias")       t_bias       = value;
            else if (name == "i_power_down") i_power_down = value;
            else if (name == "i_idle")       i_idle       = value;
            else if (name == "i_read_rest")  i_read_rest  = value;
            else if (name == "i_read_column")    i_read_column    = value;
            else if (name == "cell_supply_gain") cell_supply_gain = value;
            else $fatal(1, "skifuse_core_model: unknown parameter %s in %s", name, path);
        end
        $fclose(file);
    endtask

endmodule
