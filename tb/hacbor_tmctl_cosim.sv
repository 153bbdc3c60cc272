// =============================================================================
// hacbor_tmctl_cosim.sv : controller top for the d_cosim bench
// =============================================================================
`timescale 1ns/1ps

// d_cosim maps the inputs, then the outputs, in the order declared here, with
// the most significant bit of a vector first.
module hacbor_tmctl_cosim (
    input  logic       vcore_up,
    input  logic       tm_clk,
    input  logic       tm_dat,
    input  logic       tm_rst_n,
    input  logic [3:0] trim_pin,
    output logic       test,
    output logic       follow,
    output logic       force_trip,
    output logic [3:0] trim,
    output logic       refout
);

    logic       controller_rst_n;
    logic       controller_test;
    logic       controller_follow;
    logic       controller_force;
    logic       controller_refout;
    logic [3:0] controller_trim;

    // supply
    // d_cosim sets every input to 0 before the flops wait on an edge, so a
    // TM_RST_N that is low from time zero never resets them. The flops are
    // unpowered until VCORE is up, and their reset reads unknown until then.
    assign controller_rst_n = vcore_up ? tm_rst_n : 1'bx;

    hacbor_tmctl controller (
        .tm_clk     (tm_clk),
        .tm_dat     (tm_dat),
        .tm_rst_n   (controller_rst_n),
        .trim_pin   (trim_pin),
        .test       (controller_test),
        .follow     (controller_follow),
        .force_trip (controller_force),
        .refout     (controller_refout),
        .trim       (controller_trim)
    );

    // outputs
    // An unpowered output sits at 0 V. d_cosim passes on changes only and
    // starts every output at 0, so an output that stayed unknown from time
    // zero would read 0 in ngspice. Gating by the supply turns it into a
    // change that reaches the bridge.
    assign test       = vcore_up ? controller_test   : 1'b0;
    assign follow     = vcore_up ? controller_follow : 1'b0;
    assign force_trip = vcore_up ? controller_force  : 1'b0;
    assign trim       = vcore_up ? controller_trim   : 4'b0000;
    assign refout     = vcore_up ? controller_refout : 1'b0;

endmodule
