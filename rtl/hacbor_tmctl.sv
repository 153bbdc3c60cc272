// =============================================================================
// hacbor_tmctl.sv : HACBOR test-mode controller
// =============================================================================
//
// KEY is shifted in MSB first while the controller is idle, and it arms on
// the last key bit. Only bits that arrived after the last reset, arm or exit
// count towards the key, because the cleared window would otherwise supply
// its leading 0. Every 8-bit word that follows (MSB first) is applied on its
// own eighth rising edge of TM_CLK.
//
//   bit   field      effect
//   7     TEST       holds the latch, selects the follower switches
//   6     FOLLOW     follower onto PAD, taken only while TEST is already set
//   5     FORCE      forced trip (port force_trip)
//   4     OVERRIDE   TRIM follows CODE instead of TRIM_PIN
//   3:0   CODE       override trim code
//
// With OVERRIDE clear the CODE bits name commands instead. CODE bit 0 with
// TEST set and FOLLOW clear (word 81h) places VREF_INT on PAD (port refout),
// taken only while TEST is already set. Word 00h clears every field and
// returns to idle on its eighth edge.
`timescale 1ns/1ps

module hacbor_tmctl (
    input  logic       tm_clk,
    input  logic       tm_dat,
    input  logic       tm_rst_n,
    input  logic [3:0] trim_pin,
    output logic       test,
    output logic       follow,
    output logic       force_trip,
    output logic       refout,
    output logic [3:0] trim
);

    localparam logic [15:0] KEY = 16'h5A69;

    logic [14:0] key_window;
    logic [3:0]  key_count;
    logic [15:0] key_next;
    logic        armed;
    logic [6:0]  word_shift;
    logic [2:0]  bit_count;
    logic [7:0]  word;
    logic        override;
    logic [3:0]  code;

    assign key_next = {key_window, tm_dat};
    assign word     = {word_shift, tm_dat};

    // key and command shifter
    always_ff @(posedge tm_clk or negedge tm_rst_n) begin
        if (!tm_rst_n) begin
            key_window <= '0;
            key_count  <= '0;
            armed      <= 1'b0;
            word_shift <= '0;
            bit_count  <= '0;
            test       <= 1'b0;
            follow     <= 1'b0;
            force_trip <= 1'b0;
            refout     <= 1'b0;
            override   <= 1'b0;
            code       <= '0;
        end else if (!armed) begin
            if (key_next == KEY && key_count == 4'd15) begin
                key_window <= '0;
                key_count  <= '0;
                armed      <= 1'b1;
                bit_count  <= '0;
            end else begin
                key_window <= key_next[14:0];
                if (key_count != 4'd15)
                    key_count <= key_count + 4'd1;
            end
        end else begin
            word_shift <= word[6:0];
            bit_count  <= bit_count + 3'd1;

            // FOLLOW and REFOUT need TEST from an earlier word, and clear with it
            if (bit_count == 3'd7) begin
                test       <= word[7];
                follow     <= word[7] & word[6] & test;
                refout     <= word[7] & ~word[6] & ~word[4] & word[0] & test;
                force_trip <= word[5];
                override   <= word[4];
                code       <= word[3:0];
                if (word == 8'h00)
                    armed <= 1'b0;
            end
        end
    end

    // trim select
    assign trim = override ? code : trim_pin;

endmodule
