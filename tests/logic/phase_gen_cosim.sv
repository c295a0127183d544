`timescale 1ns / 1ps

// One input and one output vector, in the order of the d_cosim node lists.
module phase_gen_cosim (
    input  wire [2:0]  controls,
    output wire [13:0] phases
);

    phase_gen generator (
        .clk(controls[2]), .en(controls[1]), .fs_sel(controls[0]),
        .x1h(phases[13]), .tr1(phases[12]), .res1(phases[11]), .amp1(phases[10]),
        .rst1(phases[9]), .az1(phases[8]), .x2h(phases[7]), .tr2(phases[6]),
        .res2(phases[5]), .amp2(phases[4]), .rst2(phases[3]), .az2(phases[2]),
        .cmp(phases[1]), .clr(phases[0])
    );

endmodule
