// ==============================================================================
// roan_correct_tb.sv - known-answer and reset test of roan_correct
// ==============================================================================

`timescale 1ps / 1ps

module roan_correct_tb;

    localparam longint PERIOD         = 50_000;
    localparam longint DECISION_DELAY = 1_000;   // clk edge to a latched decision
    localparam int     LATENCY        = 6;       // falling edges from a sample to its code
    localparam int     LAST_EDGE      = 400;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [17:0] raw = 'x;
    logic [9:0]  code;
    logic        valid;

    roan_correct dut (.clk, .rst_n, .raw, .code, .valid);

    string       vectors_path;
    int          vectors, fields;
    logic [17:0] decisions [$];
    int          expected  [$];
    logic [17:0] word;
    int          value;

    int unknown_outputs = 0;
    int mismatches      = 0;
    int checked         = 0;

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    task automatic check_known(input string when);
        if ((^{code, valid}) === 1'bx) begin
            unknown_outputs++;
            $display("unknown output %s: code %b valid %b", when, code, valid);
        end
    endtask

    task automatic half_cycle(input logic level);
        #(PERIOD / 2) clk = level;
        #1 check_known($sformatf("after the clk edge at %0t", $time - 1));
    endtask

    // rising edges from the release of rst_n until valid, -1 if it never rises
    task automatic release_reset(output int edges);
        edges = -1;
        #(PERIOD / 4) rst_n = 1'b1;
        #(PERIOD / 4);
        for (int edge_count = 1; edge_count <= LAST_EDGE && edges < 0; edge_count++) begin
            half_cycle(1'b1);
            if (valid) edges = edge_count;
            half_cycle(1'b0);
        end
    endtask

    function automatic logic [1:0] pair(input int k, input int sample);
        logic [17:0] bits;
        sample = sample < 0 ? 0 : sample >= decisions.size() ? decisions.size() - 1 : sample;
        bits = decisions[sample];
        return bits[2*k-1 -: 2];
    endfunction

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        int valid_edges [2];

        if (!$value$plusargs("vectors=%s", vectors_path))
            $fatal(1, "tb: +vectors is required");
        vectors = $fopen(vectors_path, "r");
        if (vectors == 0)
            $fatal(1, "tb: cannot open %s", vectors_path);
        fields = $fscanf(vectors, "%b %d\n", word, value);
        while (fields == 2) begin
            decisions.push_back(word);
            expected.push_back(value);
            fields = $fscanf(vectors, "%b %d\n", word, value);
        end
        if (fields != -1 || decisions.size() == 0)
            $fatal(1, "tb: unreadable vectors after line %0d", decisions.size());

        // reset with raw unknown and clk idle, then clocked
        #1 rst_n = 1'b0;
        #1 check_known("with rst_n low before any clk edge");
        repeat (4) begin
            half_cycle(1'b1);
            half_cycle(1'b0);
        end
        if (valid !== 1'b0)
            $display("valid is %b during reset", valid);

        raw = decisions[0];
        release_reset(valid_edges[0]);

        // assert rst_n in the middle of the high phase, no clk edge near
        #(PERIOD / 4) clk = 1'b1;
        #(PERIOD / 4) rst_n = 1'b0;
        #1 check_known("just after rst_n fell");
        if (valid !== 1'b0 || code !== '0) begin
            unknown_outputs++;
            $display("rst_n did not clear the outputs at once: code %b valid %b", code, valid);
        end
        #(PERIOD / 4 - 1) clk = 1'b0;
        release_reset(valid_edges[1]);
        $display("valid rose on rising edges %0d and %0d after release", valid_edges[0], valid_edges[1]);

        // Odd stages and the flash decide just after a falling edge, even
        // stages just after a rising one, (k-1) half cycles after the sample.
        for (int sample = 0; sample < decisions.size() + LATENCY; sample++) begin
            if (sample >= LATENCY) begin
                checked++;
                if (code !== 10'(expected[sample - LATENCY]) || valid !== 1'b1) begin
                    mismatches++;
                    $display("sample %0d: code %0d valid %b, expected %0d", sample - LATENCY, code, valid,
                             expected[sample - LATENCY]);
                end
            end

            clk = 1'b0;
            #DECISION_DELAY;
            for (int k = 1; k <= 9; k += 2)
                raw[2*k-1 -: 2] = pair(k, sample - (k - 1) / 2);

            #(PERIOD / 2 - DECISION_DELAY) clk = 1'b1;
            #DECISION_DELAY;
            for (int k = 2; k <= 8; k += 2)
                raw[2*k-1 -: 2] = pair(k, sample - (k / 2 - 1));
            #(PERIOD / 2 - DECISION_DELAY);
        end

        $display("unknown outputs %0d", unknown_outputs);
        $display("codes checked %0d, mismatches %0d", checked, mismatches);
        $finish;
    end

endmodule
