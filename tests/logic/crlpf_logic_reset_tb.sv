`timescale 1ns/1ps

module crlpf_logic_reset_tb;

    localparam real PERIOD = 5.0;
    localparam int TOGGLES = 400;

    logic clk = 1'b0;
    bit   clock_on = 1'b0;

    // en driven from x to 0, so the reset arrives as an event
    logic       en_event;
    logic [5:0] q_event;
    logic       hq_event;
    logic       err_event;

    // en low from the start with no event, as d_cosim presents it
    logic       en_quiet = 1'b0;
    logic [5:0] q_quiet;
    logic       hq_quiet;
    logic       err_quiet;

    crlpf_logic dut_event (.clk(clk), .en(en_event), .q(q_event), .hq(hq_event), .err(err_event));
    crlpf_logic dut_quiet (.clk(clk), .en(en_quiet), .q(q_quiet), .hq(hq_quiet), .err(err_quiet));

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    int  checks = 0;
    int  failed = 0;
    bit  armed_event = 1'b0;
    bit  armed_quiet = 1'b0;

    task automatic check_known(input bit armed, input logic [7:0] outputs, input string which);
        if (armed) begin
            checks++;
            if ($isunknown(outputs)) begin
                failed++;
                $display("FAIL at %0t ps: %s outputs unknown (q, hq, err = %b)", $time, which, outputs);
            end
        end
    endtask

    // every output change, and both clock edges
    always @(q_event, hq_event, err_event, clk)
        check_known(armed_event, {q_event, hq_event, err_event}, "event");

    always @(q_quiet, hq_quiet, err_quiet, clk)
        check_known(armed_quiet, {q_quiet, hq_quiet, err_quiet}, "quiet");

    // armed once the first clock edge has sampled en low
    always @(posedge clk) begin
        #0.1;
        armed_quiet = 1'b1;
        check_known(armed_quiet, {q_quiet, hq_quiet, err_quiet}, "quiet");
    end

    integer seed = 7;
    int     wait_ps;

    initial begin
        #3;
        en_event = 1'b0;
        #0.1;
        armed_event = 1'b1;
        check_known(armed_event, {q_event, hq_event, err_event}, "event");

        // a while in reset with the clock stopped
        #20;
        clock_on = 1'b1;

        // en toggled on clock edges and at random points between them, at most 10 periods apart
        repeat (TOGGLES) begin
            if ($random(seed) & 1) begin
                repeat (1 + ($unsigned($random(seed)) % 10)) @(posedge clk);
            end else begin
                wait_ps = 1 + ($unsigned($random(seed)) % 50000);
                #(wait_ps * 1ps);
            end
            en_event = ~en_event;
            en_quiet = en_event;
        end

        $display("crlpf_logic_reset_tb: checks=%0d failed=%0d", checks, failed);
        $finish;
    end

endmodule
