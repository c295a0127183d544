`timescale 1ns / 1ps

module phase_gen_reset_tb;

    localparam int PHASES = 14;
    localparam real PERIOD = 31.25;

    logic clk = 1'b0;
    logic en;
    logic fs_sel = 1'b1;
    bit clock_on = 1'b0;

    wire x1h, tr1, res1, amp1, rst1, az1;
    wire x2h, tr2, res2, amp2, rst2, az2;
    wire cmp, clr;

    phase_gen dut (.*);

    wire [PHASES-1:0] phases = {x1h, tr1, res1, amp1, rst1, az1, x2h, tr2, res2, amp2, rst2, az2, cmp, clr};

    string names [PHASES] = '{"x1h", "tr1", "res1", "amp1", "rst1", "az1",
                              "x2h", "tr2", "res2", "amp2", "rst2", "az2", "cmp", "clr"};

    bit [PHASES-1:0] unknown = '0;
    bit armed = 1'b0;
    string view = "rtl";
    string start = "idle";

    always #(PERIOD / 2.0) if (clock_on) clk = ~clk;

    // sampling starts when en is first driven low
    initial forever begin
        #(PERIOD / 8.0);
        if (armed)
            for (int index = 0; index < PHASES; index++)
                if ($isunknown(phases[index]) && !unknown[index]) begin
                    unknown[index] = 1'b1;
                    $display("UNKNOWN %0t ps: %s = %b", $time, names[PHASES - 1 - index], phases[index]);
                end
    end

    task automatic assert_reset();
        @(negedge clk or negedge clock_on);
        en = 1'b0;
        armed = 1'b1;
    endtask

    // Power-up leaves every register at X. The first case asserts en with the
    // clock stopped, the second after the counter has run unknown for a while.
    initial begin
        void'($value$plusargs("view=%s", view));
        if ($test$plusargs("running")) begin
            start = "running";
            en = 1'b1;
            clock_on = 1'b1;
            repeat (5) @(posedge clk);
            assert_reset();
        end else begin
            en = 1'b0;
            armed = 1'b1;
            #(4 * PERIOD);
            clock_on = 1'b1;
        end
        repeat (4) @(posedge clk);

        @(negedge clk) en = 1'b1;
        repeat (40) @(posedge clk);
        @(negedge clk) en = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk) en = 1'b1;
        repeat (20) @(posedge clk);

        $display("%s_%s_unknown_outputs = %0d", view, start, $countones(unknown));
        $finish;
    end

endmodule
