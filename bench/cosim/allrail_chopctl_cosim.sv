`timescale 1ns / 1ps
// allrail_chopctl with one input and one output vector for ngspice's d_cosim
module allrail_chopctl_cosim (
    input  logic [4:0] controls,
    output logic [2:0] outputs
);

    // controls: clk rst_n chop div[1] div[0]; outputs: chop_on phase sample
    allrail_chopctl logic_block (
        .clk    (controls[4]),
        .rst_n  (controls[3]),
        .chop   (controls[2]),
        .div    (controls[1:0]),
        .chop_on(outputs[2]),
        .phase  (outputs[1]),
        .sample (outputs[0])
    );

endmodule
