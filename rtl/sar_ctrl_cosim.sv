// SAR controller for d_cosim

module sar_ctrl_cosim (
    input  logic [2:0]  in,
    output logic [31:0] out
);

    logic       sample;
    logic       done;
    logic [9:0] dp;
    logic [9:0] dn;
    logic [9:0] code;

    sar_ctrl controller (
        .clk   (in[2]),
        .rst_n (in[1]),
        .comp  (in[0]),
        .sample(sample),
        .dp    (dp),
        .dn    (dn),
        .code  (code),
        .done  (done)
    );

    assign out = {sample, dp, dn, code, done};

endmodule
