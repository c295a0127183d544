`timescale 1ns / 1ps

module phase_gen_tb;

    localparam int PHASES = 14;
    localparam real TOLERANCE = 0.01;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic en_request = 1'b0;
    logic fs_sel = 1'b1;
    real period = 31.25;

    wire x1h, tr1, res1, amp1, rst1, az1;
    wire x2h, tr2, res2, amp2, rst2, az2;
    wire cmp, clr;

    phase_gen dut (.*);

    wire [PHASES-1:0] phases = {x1h, tr1, res1, amp1, rst1, az1, x2h, tr2, res2, amp2, rst2, az2, cmp, clr};

    typedef enum int {X1H, TR1, RES1, AMP1, RST1, AZ1, X2H, TR2, RES2, AMP2, RST2, AZ2, CMP, CLR} phase_t;

    string names [PHASES] = '{"x1h", "tr1", "res1", "amp1", "rst1", "az1",
                              "x2h", "tr2", "res2", "amp2", "rst2", "az2", "cmp", "clr"};

    // high intervals in half slots (0..31), end inclusive, wrapping past 31
    int first_half [PHASES] = '{16, 20, 14, 2, 16, 18, 0, 4, 28, 16, 0, 2, 28, -1};
    int last_half [PHASES]  = '{31, 0, 0, 13, 17, 19, 13, 14, 14, 27, 1, 3, 1, -1};

    // levels while en is low
    logic reset_level [PHASES] = '{1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 0, 1};

    int failures = 0;
    int reported = 0;
    string view = "rtl";

    task automatic fail(input string message);
        failures++;
        if (reported < 20) begin
            reported++;
            $display("FAIL %0t ps: %s", $time, message);
        end
    endtask

    function automatic int bit_index(input int phase);
        return PHASES - 1 - phase;
    endfunction

    function automatic logic expected_level(input int phase, input int half_slot);
        int first = first_half[phase];
        int last = last_half[phase];
        if (first < 0)
            return 1'b0;
        if (first <= last)
            return half_slot >= first && half_slot <= last;
        return half_slot >= first || half_slot <= last;
    endfunction

    // clock and enable
    // en is launched from the falling edge, as the modulator bench drives it.
    always #(period / 2.0) clk = ~clk;

    always @(negedge clk)
        en <= en_request;

    // slot tracking
    // en is released on a falling edge in slot 7, so the next rising edge
    // starts slot 8. amp2 stays low until the first slot 0 has passed.
    int slot = 7;
    bit first_pass = 1'b1;
    realtime last_rise = 0.0;
    realtime last_fall = 0.0;
    realtime last_en_change = -1.0;

    always @(posedge clk) begin
        last_rise = $realtime;
        if (en) begin
            slot = (slot + 1) % 16;
            if (slot == 0)
                first_pass = 1'b0;
        end
    end

    always @(negedge clk)
        last_fall = $realtime;

    always @(en) begin
        last_en_change = $realtime;
        slot = 7;
        first_pass = 1'b1;
    end

    // level table, sampled a quarter period after each clk edge
    always @(clk) begin
        int half_slot;
        #(period / 4.0);
        half_slot = 2 * slot + (clk ? 0 : 1);
        for (int phase = 0; phase < PHASES; phase++) begin
            logic want;
            if (!en)
                want = reset_level[phase];
            else if (phase == AMP2 && first_pass)
                want = 1'b0;
            else
                want = expected_level(phase, half_slot);
            if (phases[bit_index(phase)] !== want)
                fail($sformatf("%s = %b in half slot %0d with en = %b, want %b",
                               names[phase], phases[bit_index(phase)], half_slot, en, want));
        end
    end

    // edge timing
    // Every edge lies on a rising clk edge except the releases of tr1 and
    // res1 (falling edge in slot 0) and of tr2 and res2 (falling edge in slot 7).
    int edges [PHASES];

    for (genvar phase = 0; phase < PHASES; phase++) begin : timing
        always @(phases[bit_index(phase)]) begin
            realtime now;
            bit mid_slot;
            now = $realtime;
            if (en && now != last_en_change && now > 0) begin
                edges[phase]++;
                mid_slot = !phases[bit_index(phase)] &&
                           (((phase == TR1 || phase == RES1) && slot == 0) ||
                            ((phase == TR2 || phase == RES2) && slot == 7));
                if (mid_slot) begin
                    if (now - last_fall > TOLERANCE || clk)
                        fail($sformatf("%s falls %0.3f ns after the falling clk edge of slot %0d", names[phase], now - last_fall, slot));
                end else if (now - last_rise > TOLERANCE || !clk) begin
                    fail($sformatf("%s edge %0.3f ns after the rising clk edge of slot %0d", names[phase], now - last_rise, slot));
                end
            end
        end
    end

    // auto-zero, reset and amplification order
    bit rst1_seen, az1_seen, rst2_seen, az2_seen;
    int amp1_count, amp2_count;
    realtime rise_time [PHASES];

    always @(en) begin
        rst1_seen = 0;
        az1_seen = 0;
        rst2_seen = 0;
        az2_seen = 0;
    end

    always @(posedge rst1) if (en) rst1_seen = 1;
    always @(posedge rst2) if (en) rst2_seen = 1;

    always @(posedge az1) if (en) begin
        if (!rst1_seen)
            fail("az1 before any rst1 after en rose");
        az1_seen = 1;
    end

    always @(posedge az2) if (en) begin
        if (!rst2_seen)
            fail("az2 before any rst2 after en rose");
        az2_seen = 1;
    end

    always @(posedge amp1) if (en) begin
        amp1_count++;
        if (!az1_seen)
            fail("amp1 before the first az1 after en rose");
    end

    always @(posedge amp2) if (en) begin
        amp2_count++;
        if (!az2_seen)
            fail("amp2 before the first az2 after en rose");
    end

    // Tracking starts on the clk edge that ends the auto-zero slot. Its switch must not
    // close while the auto-zero one is still closed, so at the rising edge of tr1 (tr2) az1
    // (az2) has fallen, at this edge or earlier.
    always @(posedge tr1) if (en && $realtime != last_en_change) begin
        #0;
        if (az1 !== 1'b0)
            fail($sformatf("tr1 rises in slot %0d while az1 = %b", slot, az1));
    end

    always @(posedge tr2) if (en && $realtime != last_en_change) begin
        #0;
        if (az2 !== 1'b0)
            fail($sformatf("tr2 rises in slot %0d while az2 = %b", slot, az2));
    end

    for (genvar phase = 0; phase < PHASES; phase++) begin : widths
        always @(posedge phases[bit_index(phase)])
            rise_time[phase] = $realtime;

        if (phase == RST1 || phase == AZ1 || phase == RST2 || phase == AZ2) begin : one_slot
            always @(negedge phases[bit_index(phase)])
                if (en && $realtime != last_en_change && rise_time[phase] > last_en_change &&
                    ($realtime - rise_time[phase] - period > TOLERANCE || period - ($realtime - rise_time[phase]) > TOLERANCE))
                    fail($sformatf("%s high for %0.3f ns, want one clk period", names[phase], $realtime - rise_time[phase]));
        end
    end

    // non-overlap, sampled 32 times per clk period off the edges
    int pairs [10][2] = '{'{AMP1, X1H}, '{AMP1, TR1}, '{AMP2, X2H}, '{AMP2, TR2},
                          '{RST1, AZ1}, '{RST2, AZ2}, '{AMP1, RES1}, '{AMP2, RES2},
                          '{AZ1, TR1}, '{AZ2, TR2}};

    task automatic check_pairs();
        if (en)
            foreach (pairs[pair])
                if (phases[bit_index(pairs[pair][0])] === 1'b1 && phases[bit_index(pairs[pair][1])] === 1'b1)
                    fail($sformatf("%s and %s overlap in slot %0d", names[pairs[pair][0]], names[pairs[pair][1]], slot));
    endtask

    always @(clk) begin
        #(period / 64.0);
        check_pairs();
        repeat (15) begin
            #(period / 32.0);
            check_pairs();
        end
    end

    // scenarios
    task automatic wait_slot(input int target);
        do begin
            @(posedge clk);
            #(period / 8.0);
        end while (slot != target);
    endtask

    task automatic count_edges(input int samples);
        int start_edges [PHASES];
        foreach (edges[phase])
            start_edges[phase] = edges[phase];
        repeat (16 * samples) @(posedge clk);
        #(period / 8.0);
        for (int phase = 0; phase < PHASES - 1; phase++)
            if (edges[phase] - start_edges[phase] != 2 * samples)
                fail($sformatf("%s made %0d edges in %0d samples, want %0d",
                               names[phase], edges[phase] - start_edges[phase], samples, 2 * samples));
    endtask

    task automatic release_en();
        en_request = 1'b1;
        @(posedge en);
        amp1_count = 0;
        amp2_count = 0;
        wait_slot(8);
        wait_slot(4);
        if (amp1_count != 1 || amp2_count != 0)
            fail($sformatf("%0d amp1 and %0d amp2 pulses in the first pass, want 1 and 0", amp1_count, amp2_count));
    endtask

    // Each run releases en, checks several samples, drops en in drop_slot,
    // and releases it again.
    task automatic run(input logic rate, input int drop_slot);
        fs_sel = rate;
        period = rate ? 31.25 : 250.0;
        en_request = 1'b0;
        repeat (3) @(posedge clk);
        release_en();
        count_edges(4);

        wait_slot(drop_slot);
        en_request = 1'b0;
        repeat (4) @(posedge clk);
        release_en();
        count_edges(2);

        wait_slot(11);
        en_request = 1'b0;
        repeat (3) @(posedge clk);
    endtask

    initial begin
        void'($value$plusargs("view=%s", view));
        run(1'b1, 4);
        run(1'b0, 10);
        run(1'b1, 13);
        $display("%s_bench_failures = %0d", view, failures);
        $finish;
    end

endmodule
