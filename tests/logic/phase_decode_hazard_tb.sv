`timescale 1ns / 1ps

module phase_decode_hazard_tb;

    localparam int PHASES = 14;

    logic en = 1'b1;
    logic [3:0] gray;
    logic mid1, mid2, primed;

    wire x1h, tr1, res1, amp1, rst1, az1;
    wire x2h, tr2, res2, amp2, rst2, az2;
    wire cmp, clr;

    phase_decode dut (.*);

    wire [PHASES-1:0] phases = {x1h, tr1, res1, amp1, rst1, az1, x2h, tr2, res2, amp2, rst2, az2, cmp, clr};

    string names [PHASES] = '{"x1h", "tr1", "res1", "amp1", "rst1", "az1",
                              "x2h", "tr2", "res2", "amp2", "rst2", "az2", "cmp", "clr"};

    typedef struct packed {
        logic [3:0] gray;
        logic mid1;
        logic mid2;
        logic primed;
    } state_t;

    int hazards = 0;
    int transitions = 0;
    string view = "rtl";

    function automatic logic [3:0] gray_code(input int slot);
        return 4'(slot % 16) ^ (4'(slot % 16) >> 1);
    endfunction

    // mid1 is high from mid slot 12 to mid slot 0, mid2 from mid slot 3 to mid slot 7
    function automatic state_t state(input int slot, input bit second_half, input bit primed_level);
        int k = slot % 16;
        state.gray = gray_code(k);
        state.mid1 = second_half ? (k >= 12) : (k >= 13 || k == 0);
        state.mid2 = second_half ? (k >= 3 && k <= 6) : (k >= 4 && k <= 7);
        state.primed = primed_level;
    endfunction

    task automatic apply(input state_t value);
        {gray, mid1, mid2, primed} = value;
        #1;
    endtask

    // Ternary test: the changing input is set to X between the two states.
    // An output equal in both states that goes X there has a static hazard.
    task automatic check(input state_t from, input state_t to, input string label);
        logic [PHASES-1:0] from_out, to_out, between_out;
        state_t between;
        apply(from);
        from_out = phases;
        apply(to);
        to_out = phases;
        between = from;
        for (int index = 0; index < $bits(state_t); index++)
            if (from[index] !== to[index])
                between[index] = 1'bx;
        apply(between);
        between_out = phases;
        transitions++;
        for (int index = 0; index < PHASES; index++)
            if (from_out[index] === to_out[index] && $isunknown(between_out[index])) begin
                hazards++;
                $display("HAZARD %s: %s", label, names[PHASES - 1 - index]);
            end
    endtask

    initial begin
        void'($value$plusargs("view=%s", view));
        for (int slot = 0; slot < 16; slot++) begin
            check(state(slot, 1, 1), state(slot + 1, 0, 1), $sformatf("rising edge into slot %0d", (slot + 1) % 16));
            check(state(slot, 0, 1), state(slot, 1, 1), $sformatf("falling edge in slot %0d", slot));
        end
        for (int slot = 7; slot < 16; slot++)
            check(state(slot, 1, 0), state(slot + 1, 0, 0), $sformatf("first pass, rising edge into slot %0d", (slot + 1) % 16));
        check(state(0, 0, 0), state(0, 1, 1), "primed set on the falling edge in slot 0");
        $display("%s_hazards = %0d (%0d transitions)", view, hazards, transitions);
        $finish;
    end

endmodule
