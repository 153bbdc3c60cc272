// =============================================================================
// hacbor_model.sv : real-number model of the HACBOR reset
// =============================================================================
// Real ports are plain `real` nets, which Icarus 13 accepts with -g2012. The
// port force is an escaped identifier (\force ), because force is a Verilog
// keyword. Connect it by name as .\force (signal) or by position. REF_SEL
// and REFOUT read as low when they are left open.
`timescale 1ns/1ps

module hacbor_model #(parameter PARAMS = "") (
    input  real        vdda,
    input  real        vcore,
    input  real        vref,
    input  logic       test,
    input  logic       follow,
    input  logic       \force ,
    input  logic [3:0] trim,
    input  logic       ref_sel,
    input  logic       refout,
    output real        pad,
    output logic       rst_n,
    output logic       tm_rst_n
);

    // -------------------------------------------------------------------------
    // Parameters, typical unless PARAMS names a file
    // -------------------------------------------------------------------------
    // Divider counts in units: Rt = 40 + code/2, Rb = 71 with the hysteresis
    // segment of 3.5 units, 67.5 while it is shorted. The scalars are the
    // model bench's figures at tt.
    real ratio_low  [16];
    real ratio_high [16];
    real offset_v      = 0.0;
    real delay_ns      = 300.0;
    real blank_ns      = 2870.0;
    real vdda_fall_v   = 2.80;
    real vdda_rise_v   = 2.88;
    real vref_ok_v     = 0.889;
    real vref_int_v    = 1.000;

    initial begin : load
        integer code;
        for (code = 0; code < 16; code = code + 1) begin
            ratio_low[code]  = 71.0 / (71.0 + 40.0 + code / 2.0);
            ratio_high[code] = 67.5 / (67.5 + 40.0 + code / 2.0);
        end
        if (PARAMS != "")
            read_params(PARAMS);
    end

    task automatic read_params(input string path);
        integer     file;
        integer     count;
        integer     code;
        integer     found;
        bit [31:0]  seen_low;
        bit [31:0]  seen_high;
        string      line;
        string      name;
        real        value;

        seen_low  = 0;
        seen_high = 0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "hacbor_model: cannot open %s", path);

        while (!$feof(file)) begin
            line = "";
            found = $fgets(line, file);
            if (found == 0)
                continue;
            name = "";
            count = $sscanf(line, "%s %f", name, value);
            if (count <= 0 || name.len() == 0 || name[0] == "#")
                continue;
            if (count != 2)
                $fatal(1, "hacbor_model: %s: unreadable line '%s'", path, line);

            if ($sscanf(name, "ratio_low_%d", code) == 1 && code >= 0 && code < 16
                    && name == $sformatf("ratio_low_%0d", code)) begin
                ratio_low[code] = value;
                seen_low[code]  = 1;
            end else if ($sscanf(name, "ratio_high_%d", code) == 1 && code >= 0 && code < 16
                    && name == $sformatf("ratio_high_%0d", code)) begin
                ratio_high[code] = value;
                seen_high[code]  = 1;
            end else if (name == "offset_mv")
                offset_v = value / 1000.0;
            else if (name == "delay_us")
                delay_ns = value * 1000.0;
            else if (name == "blank_us")
                blank_ns = value * 1000.0;
            else if (name == "vdda_fall_v")
                vdda_fall_v = value;
            else if (name == "vdda_rise_v")
                vdda_rise_v = value;
            else if (name == "vref_ok_v")
                vref_ok_v = value;
            else if (name == "vref_int_v")
                vref_int_v = value;
            else
                $fatal(1, "hacbor_model: %s: unknown parameter %s", path, name);
        end
        $fclose(file);

        if (seen_low[15:0] != 16'hffff || seen_high[15:0] != 16'hffff)
            $fatal(1, "hacbor_model: %s lacks tap ratios (low %h, high %h)",
                   path, seen_low[15:0], seen_high[15:0]);
        $display("hacbor_model: parameters from %s", path);
    endtask

    // -------------------------------------------------------------------------
    // Controls
    // -------------------------------------------------------------------------
    // An unknown FORCE or TRIM reads as a trip, so an unknown never releases
    // the reset.
    logic test_on, follow_on, force_on, trim_known, internal, refout_on;
    logic vdda_ok, ready, latched_trip, hyst;
    real  reference;

    assign test_on    = (test === 1'b1);
    assign follow_on  = test_on && (follow === 1'b1);
    assign force_on   = (\force !== 1'b0);
    assign trim_known = !$isunknown(trim);
    assign internal   = (ref_sel === 1'b1);
    assign refout_on  = test_on && !follow_on && (refout === 1'b1);
    assign ready      = vdda_ok && (internal || vref > vref_ok_v);

    // The comparator and the VDDA monitor take VREF_INT when REF_SEL is high,
    // else the VREF pin.
    always_comb reference = internal ? vref_int_v : vref;

    // -------------------------------------------------------------------------
    // VDDA monitor
    // -------------------------------------------------------------------------
    // The trips are measured with a reference of 1.000 V and scale with the
    // reference that REF_SEL gives the monitor. Between the two trips the
    // monitor keeps its state. always_latch runs at time zero, so a VDDA that
    // starts above the rising trip reads OK, and one that starts between the
    // trips reads not-OK.
    always_latch
        if (vdda < vdda_fall_v * reference || $isunknown(vdda_ok))
            vdda_ok = (vdda > vdda_rise_v * reference);
        else if (vdda > vdda_rise_v * reference)
            vdda_ok = 1'b1;

    // -------------------------------------------------------------------------
    // Divider and comparator
    // -------------------------------------------------------------------------
    real tap;

    assign tap = !trim_known ? 0.0
               : hyst        ? vcore * ratio_high[trim]
               :               vcore * ratio_low[trim];

    logic below, decided;

    // always_comb runs once at time 0. A continuous assignment whose inputs
    // never change gave no event, and the delayed decision stayed unknown.
    always_comb below = (tap + offset_v < reference);

    // The delay is inertial, so a dip shorter than delay_ns is never decided.
    assign #(delay_ns) decided = below;

    // -------------------------------------------------------------------------
    // Hold latch and exit blanking
    // -------------------------------------------------------------------------
    // The timer is reset by TEST or a low READY, and blanked falls blank_ns
    // after both are gone. A low READY also forces the latch to the tripped
    // state, so RST_N is released one blanking time after READY returns.
    logic timer_reset, blanked;

    assign timer_reset = test_on || !ready;
    assign #(0, blank_ns) blanked = timer_reset;

    initial latched_trip = 1'b1;

    always @* begin
        if (!ready)
            latched_trip = 1'b1;
        else if (blanked !== 1'b1 && decided !== 1'bx)
            latched_trip = decided;
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------
    assign hyst     = latched_trip || (force_on && test_on) || !ready;
    assign rst_n    = !(latched_trip || force_on || !ready);
    assign tm_rst_n = ready && !latched_trip;

    always @* pad = follow_on ? tap + offset_v
                  : refout_on ? vref_int_v
                  :             0.0;

endmodule
