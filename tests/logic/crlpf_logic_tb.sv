`timescale 1ns/1ps

module crlpf_logic_tb;

    localparam real PERIOD = 5.0;
    localparam int HOLD_CYCLES = 192;
    localparam int CYCLE_LIMIT = 4000;

    logic       clk = 1'b0;
    logic       en;
    logic [5:0] q;
    logic       hq;
    logic       err;

    int checks = 0;
    int failed = 0;
    int cycles = 0;

    crlpf_logic dut (.clk(clk), .en(en), .q(q), .hq(hq), .err(err));

    always #(PERIOD / 2) clk = ~clk;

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
            $display("FAIL at %0t ns: %s (q=%b hq=%b err=%b)", $time, what, q, hq, err);
        end
    endtask

    function automatic logic [5:0] phase(input int p);
        return 6'b000001 << p;
    endfunction

    // reference model, compared 1 ns after every rising edge
    int  model_edges;
    int  model_phase;
    int  model_hold;
    bit  model_released;
    bit  model_err;
    bit  model_bad_ring;

    task automatic model_reset();
        model_edges = 0;
        model_phase = 0;
        model_hold = 0;
        model_released = 0;
        model_err = 0;
        model_bad_ring = 0;
    endtask

    always @(negedge en) model_reset();

    always @(posedge clk) begin
        if (en === 1'b1) begin
            if (model_released) begin
                if (model_bad_ring) begin
                    model_phase = 0;
                    model_err = 1;
                    model_bad_ring = 0;
                end else begin
                    model_phase = (model_phase + 1) % 6;
                end
                if (model_hold < HOLD_CYCLES)
                    model_hold++;
            end
            model_edges++;
            if (model_edges == 2)
                model_released = 1;
        end
        #1;
        check(q === phase(model_phase), $sformatf("ring holds phase %0d", model_phase));
        check(hq === !(model_released && model_hold >= HOLD_CYCLES), "hq follows the hold count");
        check(err === model_err, "err follows the token check");
        check($onehot(q), "ring is one-hot");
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

    task automatic enable_and_release();
        mid_phase();
        en = 1'b1;
        edges(1);
        check(q === phase(0), "no step on the first edge after enable");
        edges(1);
        check(q === phase(0), "no step on the second edge after enable");
        check(hq === 1'b1, "hq high at release");
        edges(1);
        check(q === phase(1), "first step on the third edge after enable");
    endtask

    task automatic disable_mid_phase();
        mid_phase();
        en = 1'b0;
        #0.1;
        check(q === phase(0), "reset presets the ring at once");
        check(hq === 1'b1, "reset raises hq at once");
        check(err === 1'b0, "reset clears err at once");
    endtask

    logic [5:0] bad_ring;

    task automatic inject(input logic [5:0] ring, input string what);
        mid_phase();
        bad_ring = ring;
        force dut.q = bad_ring;
        #0.1;
        release dut.q;
        model_bad_ring = 1;
        check(q === ring, {what, " injected"});
        check(err === 1'b0, {what, ": err low before the next edge"});
        edges(1);
        check(q === phase(0), {what, ": ring reloaded on the next edge"});
        check(err === 1'b1, {what, ": err raised on the next edge"});
        edges(1);
        check(q === phase(1), {what, ": ring runs on after the reload"});
    endtask

    int hold_edges;

    initial begin
        model_reset();

        // preset
        en = 1'b0;
        edges(3);
        check(q === phase(0) && hq === 1'b1 && err === 1'b0, "preset while en is low");

        // release and rotation
        enable_and_release();
        repeat (60) edges(1);

        // hold count, in edges after enable
        hold_edges = 63;
        while (hq === 1'b1 && hold_edges < 400) begin
            edges(1);
            hold_edges++;
        end
        check(hold_edges == HOLD_CYCLES + 2, $sformatf("hq fell %0d edges after release, not %0d", hold_edges - 2, HOLD_CYCLES));

        // token lost, then err stays until en falls
        repeat (5) edges(1);
        inject(6'b000000, "token lost");
        repeat (100) begin
            edges(1);
            check(err === 1'b1, "err sticky while en is high");
        end
        check(q !== phase(0), "ring away from phase 0 before en falls");
        disable_mid_phase();
        edges(3);

        // token doubled
        enable_and_release();
        repeat (7) edges(1);
        inject(q | (q << 3) | (q >> 3), "token doubled");
        disable_mid_phase();

        // every token set
        enable_and_release();
        repeat (3) edges(1);
        inject(6'b111111, "six tokens");
        edges(20);

        // en falls during the hold, then a short low pulse
        disable_mid_phase();
        enable_and_release();
        edges(50);
        disable_mid_phase();
        #1 en = 1'b1;
        edges(1);
        check(q === phase(0), "no step on the first edge after a short low pulse");
        edges(1);
        check(q === phase(0), "no step on the second edge after a short low pulse");
        edges(1);
        check(q === phase(1), "first step on the third edge after a short low pulse");
        hold_edges = 3;
        while (hq === 1'b1 && hold_edges < 400) begin
            edges(1);
            hold_edges++;
        end
        check(hold_edges == HOLD_CYCLES + 2, $sformatf("hq fell %0d edges after the last release", hold_edges - 2));
        edges(10);

        $display("crlpf_logic_tb: checks=%0d failed=%0d", checks, failed);
        $finish;
    end

endmodule
