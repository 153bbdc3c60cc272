// =============================================================================
// hacbor_tmctl_tb.sv : test-mode controller around the real-number model
// =============================================================================
`timescale 1ns/1ps

module hacbor_tmctl_tb;

    localparam logic [15:0] KEY     = 16'h5A69;
    localparam real         TCK_NS  = 100.0;
    localparam logic [3:0]  PIN_CODE = 4'b1000;

    real        vdda;
    real        vcore;
    real        vref;
    logic       tm_clk;
    logic       tm_dat;
    logic [3:0] trim_pin;

    real        pad;
    logic       rst_n;
    logic       refout;

    logic       test;
    logic       follow;
    logic       force_trip;
    logic [3:0] trim;
    logic       tm_rst_n;
    logic       controller_rst_n;

    integer     failures;
    integer     checks;

    // -------------------------------------------------------------------------
    // HACBOR top
    // -------------------------------------------------------------------------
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

    // internal nets of the top, the same in the RTL and gate views
    assign test             = dut.test;
    assign follow           = dut.follow;
    assign force_trip       = dut.force_trip;
    assign refout           = dut.refout;
    assign trim             = dut.trim;
    assign tm_rst_n         = dut.tm_rst_n;
    assign controller_rst_n = dut.controller_rst_n;

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------
    // The window counts every position of the key in the sent stream, so a
    // case that must not arm can show that it never sent the key by chance.
    logic [15:0] sent_window;
    integer      key_hits;
    logic        watch_outputs;
    integer      output_changes;
    logic        watch_reset;
    integer      reset_pulses;

    always @(test or follow or force_trip or refout or trim)
        if (watch_outputs)
            output_changes = output_changes + 1;

    always @(negedge rst_n)
        if (watch_reset)
            reset_pulses = reset_pulses + 1;

    // The amplifier output and VREF_INT must never share the pad.
    always @(follow or refout)
        if (follow === 1'b1 && refout === 1'b1) begin
            failures = failures + 1;
            $display("FAIL at %t: FOLLOW and REFOUT set together", $realtime);
        end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            $display("FAIL at %t: %s", $realtime, what);
        end
    endtask

    task automatic expect_outputs(input logic test_value, input logic follow_value,
                                  input logic force_value, input logic [3:0] trim_value,
                                  input string what, input logic refout_value = 1'b0);
        check(test === test_value,
              $sformatf("%s: test %b, expected %b", what, test, test_value));
        check(follow === follow_value,
              $sformatf("%s: follow %b, expected %b", what, follow, follow_value));
        check(force_trip === force_value,
              $sformatf("%s: force %b, expected %b", what, force_trip, force_value));
        check(trim === trim_value,
              $sformatf("%s: trim %b, expected %b", what, trim, trim_value));
        check(refout === refout_value,
              $sformatf("%s: refout %b, expected %b", what, refout, refout_value));
    endtask

    task automatic check_near(input real value, input real low, input real high,
                              input string what);
        check(value >= low && value <= high,
              $sformatf("%s: %.4f, expected %.4f to %.4f", what, value, low, high));
    endtask

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    logic compare_each_edge;

    task automatic clock_bit(input logic bit_value);
        tm_dat = bit_value;
        #(TCK_NS / 2.0) tm_clk = 1'b1;
        ref_edge(bit_value);
        sent_window = {sent_window[14:0], bit_value};
        if (sent_window == KEY)
            key_hits = key_hits + 1;
        #(TCK_NS / 2.0) tm_clk = 1'b0;
        if (compare_each_edge)
            compare_reference("random stream");
    endtask

    // VREF below its trip takes READY and TM_RST_N low
    task automatic pulse_reset();
        vref = 0.0;
        for (int i = 0; i < 1000 && controller_rst_n !== 1'b0; i++)
            #(10);
        check(controller_rst_n === 1'b0, "VREF dip: controller reset");
        #(500);
        vref = 1.000;
        for (int i = 0; i < 2000 && controller_rst_n !== 1'b1; i++)
            #(10);
        check(controller_rst_n === 1'b1, "VREF back: controller reset released");
        #(TCK_NS);
    endtask

    task automatic send_bits(input logic [15:0] value, input integer count);
        for (int i = count - 1; i >= 0; i--)
            clock_bit(value[i]);
    endtask

    task automatic send_key();
        send_bits(KEY, 16);
    endtask

    task automatic send_word(input logic [7:0] word);
        send_bits({8'h00, word}, 8);
        #(TCK_NS);
    endtask

    task automatic flush_zeros(input integer count);
        for (int i = 0; i < count; i++)
            clock_bit(1'b0);
    endtask

    // Ramps move in 10 mV steps, fast against the model's 400 ns decision.
    task automatic ramp_vcore(input real target, input real step_ns);
        while (vcore < target - 0.005 || vcore > target + 0.005) begin
            vcore = (vcore < target) ? vcore + 0.01 : vcore - 0.01;
            #(step_ns);
        end
        vcore = target;
    endtask

    task automatic wait_us(input real time_us);
        #(time_us * 1000.0);
    endtask

    // Call only while armed, since the key bits would otherwise be words.
    task automatic leave(input string what);
        send_word(8'h00);
        wait_us(5.0);
        expect_outputs(1'b0, 1'b0, 1'b0, trim_pin, {what, ", after 00h"});
    endtask

    // -------------------------------------------------------------------------
    // Reference controller
    // -------------------------------------------------------------------------
    // Written from the command table, independent of the RTL. It follows every
    // rising TM_CLK edge that the controller sees and every controller reset.
    logic [14:0] ref_window;
    integer      ref_count;
    logic        ref_armed;
    logic [6:0]  ref_shift;
    integer      ref_bits;
    logic        ref_test;
    logic        ref_follow;
    logic        ref_force;
    logic        ref_refout;
    logic        ref_override;
    logic [3:0]  ref_code;
    integer      ref_arms;
    integer      ref_refouts;

    task automatic ref_reset();
        ref_window   = '0;
        ref_count    = 0;
        ref_armed    = 1'b0;
        ref_shift    = '0;
        ref_bits     = 0;
        ref_test     = 1'b0;
        ref_follow   = 1'b0;
        ref_force    = 1'b0;
        ref_refout   = 1'b0;
        ref_override = 1'b0;
        ref_code     = '0;
    endtask

    task automatic ref_edge(input logic bit_value);
        logic [7:0] word;
        if (controller_rst_n !== 1'b1)
            return;
        if (!ref_armed) begin
            if ({ref_window, bit_value} == KEY && ref_count >= 15) begin
                ref_armed  = 1'b1;
                ref_window = '0;
                ref_count  = 0;
                ref_bits   = 0;
                ref_arms   = ref_arms + 1;
            end else begin
                ref_window = {ref_window[13:0], bit_value};
                ref_count  = ref_count + 1;
            end
        end else begin
            word      = {ref_shift, bit_value};
            ref_shift = word[6:0];
            ref_bits  = ref_bits + 1;
            if (ref_bits == 8) begin
                ref_bits     = 0;
                ref_follow   = word[7] & word[6] & ref_test;
                if ((word & 8'hD1) == 8'h81 && ref_test && !ref_refout)
                    ref_refouts = ref_refouts + 1;
                ref_refout   = (word & 8'hD1) == 8'h81 && ref_test;
                ref_test     = word[7];
                ref_force    = word[5];
                ref_override = word[4];
                ref_code     = word[3:0];
                if (word == 8'h00)
                    ref_armed = 1'b0;
            end
        end
    endtask

    always @(negedge controller_rst_n)
        ref_reset();

    task automatic compare_reference(input string what);
        expect_outputs(ref_test, ref_follow, ref_force,
                       ref_override ? ref_code : trim_pin, what, ref_refout);
    endtask

    // -------------------------------------------------------------------------
    // Constrained-random stream
    // -------------------------------------------------------------------------
    // A purely random stream holds the key about once in 65,000 edges and
    // never meets the 15-bit tail, so whole keys, damaged keys and exits are
    // placed at random in it.
    localparam integer RANDOM_CYCLES = 100000;

    integer random_seed;
    integer random_edges;
    integer random_arms;
    integer near_misses;

    task automatic random_bits(input integer count);
        for (int i = 0; i < count; i++) begin
            clock_bit($random(random_seed) & 1);
            random_edges = random_edges + 1;
        end
    endtask

    task automatic random_send(input logic [15:0] value, input integer count);
        for (int i = count - 1; i >= 0; i--) begin
            clock_bit(value[i]);
            random_edges = random_edges + 1;
        end
    endtask

    task automatic random_words(input integer count);
        logic [7:0] word;
        for (int i = 0; i < count; i++) begin
            case ($unsigned($random(random_seed)) % 4)
                0:       word = 8'h00;
                1:       word = ($random(random_seed) & 8'h2E) | 8'h81;
                default: word = $random(random_seed);
            endcase
            random_send({8'h00, word}, 8);
        end
    endtask

    // zeros until the reference reads 00h on a word boundary
    task automatic random_idle();
        while (ref_armed)
            random_send(16'h0000, 1);
    endtask

    // A damaged key counts as a near miss only if the reference stayed idle.
    task automatic near_miss_end(input integer arms_before);
        if (ref_arms == arms_before && !ref_armed)
            near_misses = near_misses + 1;
    endtask

    task automatic random_stream();
        integer arms_before;
        integer arms_at_start;
        integer cut;
        integer position;
        arms_at_start     = ref_arms;
        compare_each_edge = 1'b1;
        while (random_edges < RANDOM_CYCLES) begin
            case ($unsigned($random(random_seed)) % 10)
                0, 1: random_bits(1 + $unsigned($random(random_seed)) % 24);
                2, 3: begin
                    random_idle();
                    random_send(KEY, 16);
                    random_words(1 + $unsigned($random(random_seed)) % 3);
                end
                4, 5: begin
                    random_idle();
                    arms_before = ref_arms;
                    position = $unsigned($random(random_seed)) % 16;
                    random_send(KEY ^ (16'h0001 << position), 16);
                    near_miss_end(arms_before);
                    random_words(1);
                end
                6: begin
                    random_idle();
                    cut = 1 + $unsigned($random(random_seed)) % 15;
                    random_send(KEY >> (16 - cut), cut);
                    pulse_reset();
                    arms_before = ref_arms;
                    random_send(KEY, 16 - cut);
                    near_miss_end(arms_before);
                    random_words(1);
                end
                7: begin
                    pulse_reset();
                    arms_before = ref_arms;
                    random_send(KEY, 15);
                    near_miss_end(arms_before);
                    random_words(1);
                end
                8: begin
                    random_idle();
                    random_send(KEY, 16);
                    random_words($unsigned($random(random_seed)) % 2);
                    random_idle();
                    arms_before = ref_arms;
                    random_send(KEY, 15);
                    near_miss_end(arms_before);
                    random_words(1);
                end
                default: begin
                    trim_pin = $random(random_seed);
                    random_bits(1);
                end
            endcase
        end
        random_idle();
        compare_each_edge = 1'b0;
        random_arms       = ref_arms - arms_at_start;
        trim_pin = PIN_CODE;
        #(TCK_NS);
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    real pad_code [16];
    real pad_plain;
    real pad_forced;
    real step_start;
    real trip_time;
    integer hits_before;

    initial begin
        failures       = 0;
        checks         = 0;
        key_hits       = 0;
        sent_window    = '0;
        watch_outputs  = 1'b0;
        output_changes = 0;
        watch_reset    = 1'b0;
        reset_pulses   = 0;
        random_seed    = 20251;
        random_edges   = 0;
        random_arms    = 0;
        near_misses    = 0;
        ref_arms       = 0;
        ref_refouts    = 0;
        compare_each_edge = 1'b0;
        ref_reset();
        $timeformat(-9, 0, " ns", 10);

        vdda     = 0.0;
        vcore    = 0.0;
        vref     = 0.0;
        tm_clk   = 1'b0;
        tm_dat   = 1'b0;
        trim_pin = PIN_CODE;

        // power-up
        for (int i = 1; i <= 33; i++) begin
            vdda = 0.1 * i;
            #(300);
        end
        vref = 1.000;
        wait_us(1.0);
        ramp_vcore(1.80, 50.0);
        for (int i = 0; i < 100 && tm_rst_n !== 1'b1; i++)
            wait_us(1.0);
        wait_us(2.0);
        check(tm_rst_n === 1'b1, "power-up: TM_RST_N released");
        check(rst_n === 1'b1, "power-up: RST_N released");
        expect_outputs(1'b0, 1'b0, 1'b0, PIN_CODE, "power-up");
        check(pad == 0.0, $sformatf("power-up: pad %.4f outside test mode", pad));

        // tied-low pins never arm
        watch_outputs  = 1'b1;
        output_changes = 0;
        wait_us(100.0);
        for (int i = 0; i < 200; i++) begin
            tm_dat = ~tm_dat;
            #(TCK_NS / 2.0);
        end
        tm_dat = 1'b0;
        flush_zeros(4096);
        send_word(8'h80);
        send_word(8'hC0);
        watch_outputs = 1'b0;
        check(output_changes == 0,
              $sformatf("tied low: %0d output changes", output_changes));
        expect_outputs(1'b0, 1'b0, 1'b0, PIN_CODE, "tied low, then words without key");

        // key arms, TEST alone
        flush_zeros(16);
        send_key();
        send_bits(16'h0040, 7);
        #(TCK_NS);
        expect_outputs(1'b0, 1'b0, 1'b0, PIN_CODE, "seven bits of word 80h");
        clock_bit(1'b0);
        #(TCK_NS);
        expect_outputs(1'b1, 1'b0, 1'b0, PIN_CODE, "key, word 80h");
        check(pad == 0.0, $sformatf("TEST without FOLLOW: pad %.4f", pad));

        // TEST before FOLLOW
        send_word(8'h40);
        expect_outputs(1'b0, 1'b0, 1'b0, PIN_CODE, "word 40h, FOLLOW without TEST");
        send_word(8'hC0);
        expect_outputs(1'b1, 1'b0, 1'b0, PIN_CODE, "word C0h with TEST clear");
        send_word(8'hC0);
        expect_outputs(1'b1, 1'b1, 1'b0, PIN_CODE, "word C0h with TEST set");

        // follower reading at 1.8 V
        wait_us(2.0);
        pad_plain = pad;
        check_near(pad_plain, 1.100, 1.122, "follower at VCORE 1.80 V, code 1000b");
        check(rst_n === 1'b1, "follower: RST_N stays released");

        // forced trip with the latch held
        send_word(8'hE0);
        wait_us(2.0);
        expect_outputs(1'b1, 1'b1, 1'b1, PIN_CODE, "word E0h");
        pad_forced = pad;
        check_near(pad_plain - pad_forced, 0.015, 0.030,
                   "forced trip: follower drop to the rising-threshold tap");
        check(rst_n === 1'b0, "forced trip in test mode: RST_N asserted");
        check(tm_rst_n === 1'b1, "forced trip: TM_RST_N stays high");
        send_word(8'hC0);
        wait_us(2.0);
        expect_outputs(1'b1, 1'b1, 1'b0, PIN_CODE, "word C0h after the forced trip");
        check(rst_n === 1'b1, "forced trip released with FORCE");
        check_near(pad, pad_plain - 0.001, pad_plain + 0.001,
                   "follower back after the forced trip");

        // exit by 00h with TM_CLK stopped high
        watch_reset  = 1'b1;
        reset_pulses = 0;
        send_bits(16'h0000, 7);
        tm_dat = 1'b0;
        #(TCK_NS / 2.0) tm_clk = 1'b1;
        #(20);
        expect_outputs(1'b0, 1'b0, 1'b0, PIN_CODE, "00h, 20 ns after its eighth edge");
        wait_us(10.0);
        check(pad == 0.0, $sformatf("after 00h: pad %.4f", pad));
        check(rst_n === 1'b1, "after 00h: RST_N released");
        check(reset_pulses == 0,
              $sformatf("exit blanking: %0d RST_N pulses", reset_pulses));
        watch_reset = 1'b0;
        tm_clk      = 1'b0;
        #(TCK_NS);
        send_word(8'h80);
        expect_outputs(1'b0, 1'b0, 1'b0, PIN_CODE, "word 80h after 00h, without key");

        // a wrong bit anywhere in the key
        for (int position = 0; position < 16; position++) begin
            flush_zeros(16);
            hits_before = key_hits;
            send_bits(KEY ^ (16'h0001 << position), 16);
            send_word(8'hC0);
            send_word(8'hC0);
            check(key_hits == hits_before,
                  $sformatf("wrong key bit %0d: the stream held the key", position));
            expect_outputs(1'b0, 1'b0, 1'b0, PIN_CODE,
                           $sformatf("key with bit %0d wrong, then C0h twice", position));
        end

        // key after a partial key
        flush_zeros(16);
        send_bits(KEY >> 7, 9);
        send_key();
        send_word(8'h80);
        expect_outputs(1'b1, 1'b0, 1'b0, PIN_CODE, "nine key bits, then the key");
        leave("partial key");

        // one high bit after an exit
        // A key window left holding the first 15 key bits would re-arm on a
        // single high bit after 00h.
        send_key();
        send_word(8'h00);
        clock_bit(1'b1);
        send_word(8'hC0);
        send_word(8'hC0);
        expect_outputs(1'b0, 1'b0, 1'b0, PIN_CODE, "00h, then one high bit");

        // 15 key bits after a reset
        // A cleared window supplies the key's leading 0, so these bits alone
        // would hold the whole key if the window counted them.
        pulse_reset();
        send_bits(KEY, 15);
        send_word(8'h80);
        send_word(8'hC0);
        expect_outputs(1'b0, 1'b0, 1'b0, PIN_CODE, "reset, then the last 15 key bits");
        pulse_reset();
        send_key();
        send_word(8'h80);
        expect_outputs(1'b1, 1'b0, 1'b0, PIN_CODE, "reset, then the whole key");
        leave("whole key after a reset");

        // 15 key bits after an exit
        send_key();
        send_word(8'h00);
        send_bits(KEY, 15);
        send_word(8'h80);
        send_word(8'hC0);
        expect_outputs(1'b0, 1'b0, 1'b0, PIN_CODE, "00h, then the last 15 key bits");
        flush_zeros(16);
        send_key();
        send_word(8'h00);
        send_key();
        send_word(8'h80);
        expect_outputs(1'b1, 1'b0, 1'b0, PIN_CODE, "00h, then the whole key");
        leave("whole key after an exit");

        // trim override, pin changes ignored
        send_key();
        send_word(8'h13);
        expect_outputs(1'b0, 1'b0, 1'b0, 4'b0011, "word 13h");
        trim_pin = 4'b0101;
        #(10);
        check(trim === 4'b0011, $sformatf("override holds against TRIM_PIN: trim %b", trim));
        trim_pin = PIN_CODE;
        send_word(8'h1C);
        expect_outputs(1'b0, 1'b0, 1'b0, 4'b1100, "word 1Ch");
        send_word(8'h00);
        expect_outputs(1'b0, 1'b0, 1'b0, PIN_CODE, "00h clears the override");

        // VREF_INT onto PAD, after TEST and never with FOLLOW
        send_key();
        send_word(8'h81);
        expect_outputs(1'b1, 1'b0, 1'b0, PIN_CODE, "word 81h with TEST clear");
        send_word(8'h81);
        expect_outputs(1'b1, 1'b0, 1'b0, PIN_CODE, "word 81h with TEST set", 1'b1);
        send_word(8'hC1);
        expect_outputs(1'b1, 1'b1, 1'b0, PIN_CODE, "word C1h, FOLLOW with CODE bit 0");
        send_word(8'h81);
        expect_outputs(1'b1, 1'b0, 1'b0, PIN_CODE, "word 81h after FOLLOW", 1'b1);
        send_word(8'h91);
        expect_outputs(1'b1, 1'b0, 1'b0, 4'b0001, "word 91h, override code 0001b");
        send_word(8'h81);
        send_word(8'h80);
        expect_outputs(1'b1, 1'b0, 1'b0, PIN_CODE, "word 80h after 81h");
        send_word(8'h81);
        send_word(8'h01);
        expect_outputs(1'b0, 1'b0, 1'b0, PIN_CODE, "word 01h after 81h");
        send_word(8'h81);
        expect_outputs(1'b1, 1'b0, 1'b0, PIN_CODE, "word 81h after 01h");
        send_word(8'h81);
        expect_outputs(1'b1, 1'b0, 1'b0, PIN_CODE, "word 81h twice after 01h", 1'b1);
        send_word(8'h00);
        expect_outputs(1'b0, 1'b0, 1'b0, PIN_CODE, "00h after 81h");
        send_word(8'h81);
        send_word(8'h81);
        expect_outputs(1'b0, 1'b0, 1'b0, PIN_CODE, "word 81h twice after 00h, without key");

        // controller reset clears REFOUT
        send_key();
        send_word(8'h80);
        send_word(8'h81);
        expect_outputs(1'b1, 1'b0, 1'b0, PIN_CODE, "word 81h before a reset", 1'b1);
        pulse_reset();
        expect_outputs(1'b0, 1'b0, 1'b0, PIN_CODE, "controller reset after 81h");
        send_word(8'h81);
        send_word(8'h81);
        expect_outputs(1'b0, 1'b0, 1'b0, PIN_CODE, "word 81h twice after a reset, without key");

        // follower readings over every override code at 1.620 V
        send_key();
        send_word(8'h80);
        send_word(8'hC0);
        ramp_vcore(1.62, 200.0);
        wait_us(2.0);
        check(rst_n === 1'b1, "latch holds the released state at 1.620 V");
        for (int code = 0; code < 16; code++) begin
            send_word(8'hD0 | code);
            wait_us(1.0);
            check(trim === code[3:0], $sformatf("override code %0d: trim %b", code, trim));
            pad_code[code] = pad;
        end
        check_near(pad_code[8], 0.995, 1.005, "follower at 1.620 V, code 1000b");
        for (int code = 1; code < 16; code++)
            check_near(pad_code[code - 1] - pad_code[code], 0.0025, 0.0065,
                       $sformatf("follower step from code %0d to %0d", code - 1, code));
        check(rst_n === 1'b1, "RST_N released through the code sweep");
        send_word(8'hC0);
        ramp_vcore(1.80, 200.0);
        wait_us(2.0);
        leave("code sweep");
        check(rst_n === 1'b1, "RST_N released after the code sweep");

        // forced trip in comparator mode
        send_key();
        send_word(8'h20);
        wait_us(1.0);
        expect_outputs(1'b0, 1'b0, 1'b1, PIN_CODE, "word 20h");
        check(rst_n === 1'b0, "forced trip in comparator mode: RST_N asserted");
        check(tm_rst_n === 1'b1, "forced trip in comparator mode: TM_RST_N high");
        send_word(8'h00);
        wait_us(0.1);
        check(rst_n === 1'b1, "forced trip in comparator mode released by 00h");

        // TEST falls with FOLLOW on a nonzero word
        send_key();
        send_word(8'h80);
        send_word(8'hC0);
        send_word(8'h15);
        expect_outputs(1'b0, 1'b0, 1'b0, 4'b0101, "word 15h after TEST and FOLLOW");
        wait_us(5.0);
        check(rst_n === 1'b1, "RST_N released after TEST fell");
        send_word(8'h00);

        // natural trip clears the override
        ramp_vcore(1.70, 200.0);
        wait_us(2.0);
        send_key();
        send_word(8'h1F);
        expect_outputs(1'b0, 1'b0, 1'b0, 4'b1111, "word 1Fh before the trip");
        check(rst_n === 1'b1, "RST_N released at 1.70 V with code 1111b");
        step_start = $realtime;
        for (int i = 1; i <= 10; i++) begin
            vcore = 1.70 - 0.015 * i;
            #(1);
        end
        trip_time = -1.0;
        for (int i = 0; i < 3000 && trip_time < 0.0; i++) begin
            #(1);
            if (rst_n === 1'b0)
                trip_time = $realtime - step_start;
        end
        $display("natural trip: RST_N asserted %.0f ns after the step", trip_time);
        check(trip_time > 0.0 && trip_time <= 1500.0,
              $sformatf("natural trip: RST_N after %.0f ns", trip_time));
        wait_us(1.0);
        check(tm_rst_n === 1'b0, "natural trip: TM_RST_N asserted");
        expect_outputs(1'b0, 1'b0, 1'b0, PIN_CODE, "natural trip clears the override");
        ramp_vcore(1.70, 10.0);
        wait_us(3.0);
        check(rst_n === 1'b1 && tm_rst_n === 1'b1, "released at 1.70 V after the trip");
        expect_outputs(1'b0, 1'b0, 1'b0, PIN_CODE, "after the natural trip");
        send_word(8'h80);
        expect_outputs(1'b0, 1'b0, 1'b0, PIN_CODE, "word 80h after the trip, without key");

        // constrained-random stream against the reference
        // At 1.80 V every TRIM_PIN code releases after a reset pulse.
        ramp_vcore(1.80, 10.0);
        wait_us(3.0);
        pulse_reset();
        random_stream();
        check(tm_rst_n === 1'b1, "random stream: TM_RST_N released at the end");
        $display("random stream: %0d edges, %0d arms, %0d near misses, %0d REFOUT sets",
                 random_edges, random_arms, near_misses, ref_refouts);

        $display("checks = %0d", checks);
        $display("arms = %0d", random_arms);
        $display("near_misses = %0d", near_misses);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
