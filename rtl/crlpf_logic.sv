`timescale 1ns/1ps

module crlpf_logic (
    input  logic       clk,
    input  logic       en,
    output logic [5:0] q,
    output logic       hq,
    output logic       err
);

    localparam logic [5:0] PHASE0 = 6'b000001;
    localparam int unsigned HOLD_CYCLES = 192;

    logic [1:0] sync;
    logic       run;
    logic [7:0] count;
    logic       bad;

    // reset synchroniser
    always_ff @(posedge clk or negedge en)
        if (!en)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};

    assign run = sync[1];

    // one-hot ring
    assign bad = (q == 6'b0) || ((q & (q - 6'd1)) != 6'b0);

    always_ff @(posedge clk or negedge run)
        if (!run)
            q <= PHASE0;
        else if (bad)
            q <= PHASE0;
        else
            q <= {q[4:0], q[5]};

    always_ff @(posedge clk or negedge run)
        if (!run)
            err <= 1'b0;
        else if (bad)
            err <= 1'b1;

    // hold counter
    always_ff @(posedge clk or negedge run)
        if (!run) begin
            count <= 8'd0;
            hq    <= 1'b1;
        end else if (hq) begin
            count <= count + 8'd1;
            if (count == 8'(HOLD_CYCLES - 1))
                hq <= 1'b0;
        end

endmodule
