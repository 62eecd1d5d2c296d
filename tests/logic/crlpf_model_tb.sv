`timescale 1ns/1ps

module crlpf_model_tb;

    localparam real PERIOD = 5.0;
    localparam int HOLD_CYCLES = 192;
    localparam int CYCLE_LIMIT = 6000;

    // unequal CH and a cubic term, so that a swapped stage or a lost term shows
    localparam real GM  = 1.0e-3;
    localparam real CR  = 1.8e-12;
    localparam real CH1 = 40.0e-12;
    localparam real CH2 = 45.0e-12;
    localparam real CH3 = 50.0e-12;
    localparam real CH4 = 55.0e-12;
    localparam real K3  = -2.0;
    localparam real TI  = 5.0e-9;

    localparam real STEP = 0.1;
    localparam real TOLERANCE = 1e-9;

    logic       clk = 1'b0;
    logic       en;
    logic [5:0] q;
    logic       hq;
    logic       err;
    real        vin = 0.0;
    real        g, h1, h2, h3, h4;

    crlpf_logic dut (.clk(clk), .en(en), .q(q), .hq(hq), .err(err));

    crlpf_model #(
        .GM(GM), .CR(CR), .CH1(CH1), .CH2(CH2), .CH3(CH3), .CH4(CH4), .K3(K3), .TI(TI)
    ) model (.q(q), .vin(vin), .g(g), .h1(h1), .h2(h2), .h3(h3), .h4(h4));

    always #(PERIOD / 2) clk = ~clk;

    int checks = 0;
    int failed = 0;
    int cycles = 0;

    always @(posedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            $display("FAIL: no end after %0d cycles", CYCLE_LIMIT);
            $fatal(1);
        end
    end

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failed++;
            $display("FAIL at %0t ps: %s (q=%b hq=%b err=%b)", $time, what, q, hq, err);
        end
    endtask

    function automatic logic [5:0] phase(input int p);
        return 6'b000001 << p;
    endfunction

    // input step, at a known instant
    realtime step_at = 1.0e9;

    function automatic real drive(input real v);
        return GM * (v + K3 * v * v * v);
    endfunction

    // charge into the integrating Cr from start to stop, in s (vin is 0 before the step)
    function automatic real charge(input realtime start, input realtime stop);
        realtime after_step;
        after_step = stop - (start > step_at ? start : step_at);
        if (after_step < 0)
            after_step = 0;
        return drive(STEP) * after_step * 1e-9;
    endfunction

    // reference recursion, completed each time the ring leaves a one-hot value
    real        ch [1:4] = '{CH1, CH2, CH3, CH4};
    real        cr_expected [0:5] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
    real        history_expected [1:4] = '{0.0, 0.0, 0.0, 0.0};
    real        g_expected = 0.0;
    logic [5:0] ring_before = 6'b0;
    realtime    opened = 0;
    int         completed = 0;

    function automatic int hot(input logic [5:0] ring);
        if ($isunknown(ring) || !$onehot(ring))
            return -1;
        for (int k = 0; k < 6; k++)
            if (ring[k])
                return k;
        return -1;
    endfunction

    always @(q) begin
        int p;
        int position;
        real open_ns;
        p = hot(ring_before);
        if (p >= 0) begin
            // a phase cut short by the token check still stands for TI of integration
            open_ns = $realtime - opened;
            for (int j = 0; j < 6; j++) begin
                position = (p - j + 6) % 6;
                if (position == 0) begin
                    if (open_ns > 0)
                        cr_expected[j] = charge(opened, $realtime) * (TI * 1e9 / open_ns) / CR;
                    else
                        cr_expected[j] = drive($realtime >= step_at ? STEP : 0.0) * TI / CR;
                end else if (position <= 4) begin
                    history_expected[position] = (ch[position] * history_expected[position] + CR * cr_expected[j])
                                                 / (ch[position] + CR);
                    cr_expected[j] = history_expected[position];
                end else
                    cr_expected[j] = 0.0;
            end
            g_expected = cr_expected[p];
            completed++;
        end
        ring_before = q;
        opened = $realtime;
    end

    function automatic bit near(input real value, input real expected);
        real difference;
        difference = value - expected;
        if (difference < 0)
            difference = -difference;
        return difference <= TOLERANCE * (1.0 + (expected < 0 ? -expected : expected));
    endfunction

    task automatic check_model(input string when);
        check(near(g, g_expected), $sformatf("%s: g %.9f against %.9f", when, g, g_expected));
        check(near(h1, history_expected[1]), $sformatf("%s: h1 %.9f against %.9f", when, h1, history_expected[1]));
        check(near(h2, history_expected[2]), $sformatf("%s: h2 %.9f against %.9f", when, h2, history_expected[2]));
        check(near(h3, history_expected[3]), $sformatf("%s: h3 %.9f against %.9f", when, h3, history_expected[3]));
        check(near(h4, history_expected[4]), $sformatf("%s: h4 %.9f against %.9f", when, h4, history_expected[4]));
    endtask

    // model against the recursion 1 ns after every edge
    always @(posedge clk) begin
        #1;
        check_model("phase end");
    end

    // stimulus helpers
    task automatic edges(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    task automatic mid_phase();
        @(negedge clk);
        #0.5;
    endtask

    int after_enable;

    task automatic enable_and_hold();
        mid_phase();
        en = 1'b1;
        after_enable = 0;
        while (hq === 1'b1 && after_enable < 400) begin
            edges(1);
            after_enable++;
            if (after_enable == HOLD_CYCLES)
                check(hq === 1'b1, "hq high for 192 cycles after en rises");
        end
        // the ring starts on the second edge, and the hold counts from there
        check(after_enable == HOLD_CYCLES + 2,
              $sformatf("hq fell %0d edges after en rose, not %0d", after_enable, HOLD_CYCLES + 2));
    endtask

    task automatic disable_and_wait();
        mid_phase();
        en = 1'b0;
        edges(2);
    endtask

    int         held;
    real        g_held, h4_held;
    logic [5:0] bad_ring;

    task automatic inject(input logic [5:0] ring, input string what);
        mid_phase();
        bad_ring = ring;
        force dut.q = bad_ring;
        #0.1;
        release dut.q;
        #0.1;
        check(q === ring, {what, " injected"});
        check(err === 1'b0, {what, ": err low before the next edge"});
        check_model({what, ", phase cut short"});
        held = completed;
        g_held = g;
        h4_held = h4;
        edges(1);
        check(q === phase(0), {what, ": ring reloaded on the next edge"});
        check(err === 1'b1, {what, ": err raised on the next edge"});
        check(completed == held && g == g_held && h4 == h4_held,
              {what, ": no phase completed while the ring was not one-hot"});
        edges(1);
        check(q === phase(1), {what, ": ring runs on after the reload"});
        check(completed == held + 1, {what, ": phase 0 completed after the reload"});
    endtask

    initial begin
        en = 1'b0;
        edges(3);

        // start-up hold
        enable_and_hold();

        // step mid-phase, then 200 updates of every history capacitor
        mid_phase();
        #1.2;
        step_at = $realtime;
        vin = STEP;
        edges(1200);
        check(history_expected[4] > 0.5 * g_expected, "h4 past half of its final value");

        // token lost, then doubled
        inject(6'b000000, "token lost");
        edges(20);
        disable_and_wait();
        enable_and_hold();
        edges(7);
        inject(q | (q << 3) | (q >> 3), "token doubled");
        edges(20);

        $display("crlpf_model_tb: checks=%0d failed=%0d", checks, failed);
        $finish;
    end

endmodule
