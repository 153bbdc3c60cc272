// =============================================================================
// hacbor.sv : HACBOR top for chip simulations
// =============================================================================
`timescale 1ns/1ps

module hacbor #(parameter PARAMS = "") (
    input  real        vdda,
    input  real        vssa,
    input  real        vcore,
    input  real        vref,
    input  logic [3:0] trim_pin,
    input  logic       tm_clk,
    input  logic       tm_dat,
    input  logic       ref_sel,
    output real        pad,
    output logic       rst_n
);

    localparam real SHIFTER_NS = 2.0;

    logic       test;
    logic       follow;
    logic       force_trip;
    logic       refout;
    logic [3:0] trim;
    logic       tm_rst_n;
    logic       controller_rst_n;
    real        pad_model;

    // The model drives TM_RST_N low from time zero, where the controller's
    // asynchronous flops would see no edge. The VCORE shifter's delay gives
    // them one.
    assign #(SHIFTER_NS) controller_rst_n = tm_rst_n;

    hacbor_tmctl controller (
        .tm_clk     (tm_clk),
        .tm_dat     (tm_dat),
        .tm_rst_n   (controller_rst_n),
        .trim_pin   (trim_pin),
        .test       (test),
        .follow     (follow),
        .force_trip (force_trip),
        .refout     (refout),
        .trim       (trim)
    );

    hacbor_model #(.PARAMS(PARAMS)) core (
        .vdda     (vdda - vssa),
        .vcore    (vcore - vssa),
        .vref     (vref - vssa),
        .test     (test),
        .follow   (follow),
        .\force   (force_trip),
        .trim     (trim),
        .ref_sel  (ref_sel),
        .refout   (refout),
        .pad      (pad_model),
        .rst_n    (rst_n),
        .tm_rst_n (tm_rst_n)
    );

    always @* pad = pad_model + vssa;

endmodule
