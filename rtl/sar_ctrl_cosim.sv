// SAR controller for d_cosim

module sar_ctrl_cosim (
    input  logic [3:0]  in,
    output logic [31:0] out
);

    logic       sample;
    logic       split;
    logic       done;
    logic [9:0] dp;
    logic [9:1] share;
    logic [9:0] code;

    sar_ctrl controller (
        .clk   (in[3]),
        .rst_n (in[2]),
        .mode  (in[1]),
        .comp  (in[0]),
        .sample(sample),
        .split (split),
        .dp    (dp),
        .dn    (),
        .share (share),
        .code  (code),
        .done  (done)
    );

    // The ngspice shim reads at most 32 output bits, so dn is left to the bench.
    assign out = {sample, split, dp, share, code, done};

endmodule
