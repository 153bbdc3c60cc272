// =============================================================================
// hacbor_tmctl_reset_tb.sv : unknown outputs of HACBOR through power-up
// =============================================================================
`timescale 1ns/1ps

module hacbor_tmctl_reset_tb;

    localparam real TCK_NS = 100.0;

    real        vdda;
    real        vcore;
    real        vref;
    logic       tm_clk;
    logic       tm_dat;
    logic [3:0] trim_pin;
    real        pad;
    logic       rst_n;
    logic       refout;

    logic [9:0] unknown_bits;
    integer     checks;
    integer     unknown_outputs;

    hacbor #(.PARAMS("")) dut (
        .vdda     (vdda),
        .vssa     (0.0),
        .vcore    (vcore),
        .vref     (vref),
        .trim_pin (trim_pin),
        .tm_clk   (tm_clk),
        .tm_dat   (tm_dat),
        .pad      (pad),
        .ref_sel  (1'b0),
        .rst_n    (rst_n)
    );

    assign refout = dut.refout;

    // -------------------------------------------------------------------------
    // Sampling
    // -------------------------------------------------------------------------
    // The controller's outputs are nets of the top, the same in the RTL and
    // gate views. Each bit is counted once however often it is seen unknown.
    task automatic sample(input string what);
        logic [9:0] outputs;
        outputs = {refout, dut.test, dut.follow, dut.force_trip, dut.trim, dut.tm_rst_n, rst_n};
        checks  = checks + 1;
        for (int i = 0; i < 10; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown_bits[i] = 1'b1;
                $display("UNKNOWN at %t, %s: outputs %b", $realtime, what, outputs);
            end
    endtask

    task automatic clock_bit(input logic bit_value);
        tm_dat = bit_value;
        #(TCK_NS / 2.0) tm_clk = 1'b1;
        #(TCK_NS / 2.0) tm_clk = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        unknown_bits = '0;
        checks       = 0;
        tm_clk       = 1'b0;
        tm_dat       = 1'b0;
        trim_pin     = 4'b1000;
        vdda         = 0.0;
        vcore        = 0.0;
        vref         = 0.0;
        $timeformat(-9, 0, " ns", 10);

        // core rail and reference first, VDDA absent
        #(10);
        sample("time zero");
        for (int i = 1; i <= 18; i++) begin
            vcore = 0.1 * i;
            #(100);
            sample($sformatf("VCORE at %.1f V, VDDA absent", vcore));
        end
        vref = 1.000;
        #(1000);
        sample("VREF up, VDDA absent");

        // VDDA ramp with TM_CLK low
        for (int i = 1; i <= 100; i++) begin
            vdda = 0.033 * i;
            #(100);
            sample($sformatf("VDDA at %.2f V", vdda));
        end
        for (int i = 0; i < 100; i++) begin
            #(100);
            sample("VDDA up, TM_CLK low");
        end
        if (dut.tm_rst_n !== 1'b1 || rst_n !== 1'b1)
            $display("NOT RELEASED at %t: TM_RST_N %b, RST_N %b", $realtime, dut.tm_rst_n, rst_n);

        // clocked with TM_DAT low
        for (int i = 0; i < 64; i++) begin
            clock_bit(1'b0);
            sample($sformatf("clock %0d with TM_DAT low", i));
        end

        // every trim pin code
        for (int code = 0; code < 16; code++) begin
            trim_pin = code[3:0];
            #(10);
            sample($sformatf("TRIM_PIN %0d", code));
        end

        unknown_outputs = 0;
        for (int i = 0; i < 10; i++)
            unknown_outputs = unknown_outputs + unknown_bits[i];
        if (dut.tm_rst_n !== 1'b1 || rst_n !== 1'b1)
            unknown_outputs = unknown_outputs + 1;
        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
