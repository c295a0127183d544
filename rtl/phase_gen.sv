`timescale 1ns / 10ps

module phase_gen (
    input  logic clk,
    input  logic en,
    input  logic fs_sel,
    output logic x1h,
    output logic tr1,
    output logic res1,
    output logic amp1,
    output logic rst1,
    output logic az1,
    output logic x2h,
    output logic tr2,
    output logic res2,
    output logic amp2,
    output logic rst2,
    output logic az2,
    output logic cmp,
    output logic clr
);

    // fs_sel reaches no logic because every phase is counted in clk periods.
    // A register on it would have no load and would be removed in synthesis.

    logic [3:0] gray;
    logic [3:0] gray_next;
    logic [3:0] binary;
    logic [3:0] binary_next;
    logic       mid1;
    logic       mid2;
    logic       primed;

    // gray counter
    // en low holds slot 7 (0100). The first rising edge after release moves
    // only g3, and the mid registers sample 0 in slot 7, so a release close
    // to a clk edge gives slot 7 or slot 8 and never an invalid state. No
    // synchroniser is needed on en.
    assign binary = {gray[3], gray[3] ^ gray[2], gray[3] ^ gray[2] ^ gray[1], ^gray};
    assign binary_next = binary + 4'd1;
    assign gray_next = binary_next ^ (binary_next >> 1);

    always_ff @(posedge clk or negedge en)
        if (!en)
            gray <= 4'b0100;
        else
            gray <= gray_next;

    // mid-slot edges
    // mid1 is high from the middle of slot 12 to the middle of slot 0,
    // mid2 from the middle of slot 3 to the middle of slot 7.
    always_ff @(negedge clk or negedge en)
        if (!en) begin
            mid1 <= 1'b0;
            mid2 <= 1'b0;
        end else begin
            mid1 <= gray[3] & ~gray[2];
            mid2 <= ~gray[3] & ((gray[2] & (gray[1] | gray[0])) | (gray[1] & ~gray[0]));
        end

    // first-pass mask of amp2
    // Set on the falling edge in slot 0, after the first pass has gone
    // through slots 8 to 13, so amp2 waits for the az2 of slot 1. The count
    // is sampled on clk rather than used as a clock, because a counter bit
    // as a clock is both clock and data for the flow's timing.
    always_ff @(negedge clk or negedge en)
        if (!en)
            primed <= 1'b0;
        else if (gray == 4'b0000)
            primed <= 1'b1;

    phase_decode decode (
        .en(en), .gray(gray), .mid1(mid1), .mid2(mid2), .primed(primed),
        .x1h(x1h), .tr1(tr1), .res1(res1), .amp1(amp1), .rst1(rst1), .az1(az1),
        .x2h(x2h), .tr2(tr2), .res2(res2), .amp2(amp2), .rst2(rst2), .az2(az2),
        .cmp(cmp), .clr(clr)
    );

endmodule

// The decode is kept as its own module through synthesis, so the hazard test
// can drive its inputs directly in the gate netlist.
module phase_decode (
    input  logic       en,
    input  logic [3:0] gray,
    input  logic       mid1,
    input  logic       mid2,
    input  logic       primed,
    output logic       x1h,
    output logic       tr1,
    output logic       res1,
    output logic       amp1,
    output logic       rst1,
    output logic       az1,
    output logic       x2h,
    output logic       tr2,
    output logic       res2,
    output logic       amp2,
    output logic       rst2,
    output logic       az2,
    output logic       cmp,
    output logic       clr
);

    // Each term is a cube or a unate sum of cubes of the gray bits, and every
    // pair of adjacent slots inside a phase lies in one cube, so one bit
    // changing cannot glitch an output.
    assign x1h  = ~en | gray[3];
    assign tr1  = en & ((gray[3] & gray[1]) | mid1);
    assign res1 = ~en | gray[3] | (gray[2] & ~gray[1] & ~gray[0]) | mid1;
    assign amp1 = en & ~gray[3] & (gray[1] | gray[0]);
    assign rst1 = ~en | (gray[3] & gray[2] & ~gray[1] & ~gray[0]);
    assign az1  = en & gray[3] & gray[2] & ~gray[1] & gray[0];

    assign x2h  = ~en | (~gray[3] & (~gray[2] | gray[1] | gray[0]));
    assign tr2  = en & ((~gray[3] & gray[1]) | mid2);
    assign res2 = ~en | (~gray[2] & (~gray[1] | ~gray[3])) | mid2;
    assign amp2 = en & primed & gray[3] & (gray[2] | gray[1]);
    assign rst2 = ~en | (~gray[3] & ~gray[2] & ~gray[1] & ~gray[0]);
    assign az2  = en & ~gray[3] & ~gray[2] & ~gray[1] & gray[0];

    assign cmp  = en & ~gray[2] & ~gray[1] & (gray[3] | ~gray[0]);
    assign clr  = ~en;

endmodule
