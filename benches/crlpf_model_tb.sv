`timescale 1ns/1ps

module crlpf_model_tb #(
    parameter real GM  = 0.98e-3,
    parameter real CR  = 1.77e-12,
    parameter real CH1 = 46.6e-12,
    parameter real CH2 = 46.6e-12,
    parameter real CH3 = 46.6e-12,
    parameter real CH4 = 46.6e-12,
    parameter real K3  = 0.0,
    parameter real CRS = CR
);

    logic [5:0] q;
    real vin;
    real g, h1, h2, h3, h4;

    integer stimulus;
    integer record;
    integer count;
    logic [5:0] next_q;
    real next_vin;
    string stimulus_path;
    string record_path;

    crlpf_model #(.GM(GM), .CR(CR), .CH1(CH1), .CH2(CH2), .CH3(CH3), .CH4(CH4), .K3(K3), .CRS(CRS)) model (
        .q(q), .vin(vin), .g(g), .h1(h1), .h2(h2), .h3(h3), .h4(h4));

    // one line a phase: the ring value and vin, and one line of outputs back
    // The outputs are read 1 ns into each phase, after the phase before has completed.
    initial begin
        q = 6'b0;
        vin = 0.0;
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("record=%s", record_path))
            $fatal(1, "+stimulus= and +record= are needed");
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0)
            $fatal(1, "cannot open %s", stimulus_path);
        record = $fopen(record_path, "w");
        while (!$feof(stimulus)) begin
            count = $fscanf(stimulus, "%b %f\n", next_q, next_vin);
            if (count != 2)
                $fatal(1, "unreadable stimulus line");
            q = next_q;
            vin = next_vin;
            #1 $fdisplay(record, "%.15e %.15e %.15e %.15e %.15e", g, h1, h2, h3, h4);
            #4;
        end
        $fclose(record);
        $finish;
    end

endmodule
