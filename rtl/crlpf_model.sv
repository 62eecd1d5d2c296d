`timescale 1ns/1ps

module crlpf_model #(
    parameter real GM  = 0.98e-3,
    parameter real CR  = 1.77e-12,
    parameter real CH1 = 46.6e-12,
    parameter real CH2 = 46.6e-12,
    parameter real CH3 = 46.6e-12,
    parameter real CH4 = 46.6e-12,
    parameter real K3  = 0.0,
    parameter real TI  = 5e-9,
    // Cr as it leaves a history capacitor, which the switch's channel charge
    // sets apart from the Cr seen from g while it integrates
    parameter real CRS = CR
) (
    input  logic [5:0] q,
    input  real        vin,
    output real        g,
    output real        h1,
    output real        h2,
    output real        h3,
    output real        h4
);

    real cr [0:5];
    real ch [1:4];
    real history [1:4];

    // declared with their values, so that a ring event at time 0 cannot race the initial block
    logic [5:0] last = 6'b0;
    real        area = 0.0;
    realtime    since = 0;
    realtime    opened = 0;
    real        vin_held = 0.0;
    real        mean;

    integer p;
    integer j;
    integer position;

    function automatic integer one_hot(input logic [5:0] value);
        integer k;
        one_hot = -1;
        if (^value !== 1'bx && value != 6'b0 && (value & (value - 6'd1)) == 6'b0)
            for (k = 0; k < 6; k = k + 1)
                if (value[k])
                    one_hot = k;
    endfunction

    // gm-cell current into one Cr, differential, with its cubic term
    function automatic real drive(input real v);
        drive = GM * (v + K3 * v * v * v);
    endfunction

    initial begin
        ch[1] = CH1;
        ch[2] = CH2;
        ch[3] = CH3;
        ch[4] = CH4;
        for (j = 0; j < 6; j = j + 1)
            cr[j] = 0.0;
        for (j = 1; j < 5; j = j + 1)
            history[j] = 0.0;
        g = 0.0;
        h1 = 0.0;
        h2 = 0.0;
        h3 = 0.0;
        h4 = 0.0;
    end

    // input charge over the open phase, a time average of vin
    always @(vin) begin
        if (one_hot(last) >= 0)
            area = area + drive(vin_held) * ($realtime - since);
        since = $realtime;
        vin_held = vin;
    end

    always @(q) begin
        p = one_hot(last);
        if (p >= 0) begin
            area = area + drive(vin_held) * ($realtime - since);
            if ($realtime > opened)
                mean = area / ($realtime - opened);
            else
                mean = drive(vin_held);

            for (j = 0; j < 6; j = j + 1) begin
                position = (p - j + 6) % 6;
                if (position == 0)
                    cr[j] = mean * TI / CR;
                else if (position <= 4) begin
                    history[position] = (ch[position] * history[position] + CRS * cr[j])
                                        / (ch[position] + CRS);
                    cr[j] = history[position];
                end else
                    cr[j] = 0.0;
            end

            g  = cr[p];
            h1 = history[1];
            h2 = history[2];
            h3 = history[3];
            h4 = history[4];
        end

        last = q;
        area = 0.0;
        since = $realtime;
        opened = $realtime;
    end

endmodule
