// ==============================================================================
// roan_correct_replay.sv - replays captured raw words into roan_correct
// ==============================================================================

`timescale 1ps / 1ps

module roan_correct_replay;

    localparam int unsigned RESET_CYCLES = 4;
    localparam int unsigned WAIT_CYCLES  = 300;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [17:0] raw;
    logic [9:0]  code;
    logic        valid;

    roan_correct dut (.clk, .rst_n, .raw, .code, .valid);

    string       stimulus_path, codes_path;
    int          stimulus, codes, fields, level;
    longint      period, edge_time, previous_time, offset;
    logic [17:0] word;
    logic        replaying = 1'b0;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("codes=%s", codes_path)
                || !$value$plusargs("period=%d", period))
            $fatal(1, "replay: +stimulus, +codes and +period are required");
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0)
            $fatal(1, "replay: cannot open %s", stimulus_path);
        codes = $fopen(codes_path, "w");
        if (codes == 0)
            $fatal(1, "replay: cannot open %s", codes_path);

        fields = $fscanf(stimulus, "%d %d %b\n", edge_time, level, word);
        if (fields != 3 || level != 1)
            $fatal(1, "replay: the stimulus must begin with a rising edge");

        // reset, then the start-up wait on the first word
        raw = word;
        #1 rst_n = 1'b0;
        repeat (RESET_CYCLES) begin
            #(period / 2) clk = 1'b1;
            #(period / 2) clk = 1'b0;
        end
        #(period / 4) rst_n = 1'b1;
        #(period / 4);
        repeat (WAIT_CYCLES) begin
            #(period / 2) clk = 1'b1;
            #(period / 2) clk = 1'b0;
        end

        // Each word is applied halfway between its edge and the one before,
        // so it meets the flops with a quarter period of setup and hold.
        offset        = $time + period / 2 - edge_time;
        previous_time = edge_time - period / 2;
        replaying     = 1'b1;
        do begin
            if (level == clk)
                $fatal(1, "replay: two edges of the same sense at %0d ps", edge_time);
            #((previous_time + edge_time) / 2 + offset - $time) raw = word;
            #(edge_time + offset - $time) clk = level[0];
            previous_time = edge_time;
            fields = $fscanf(stimulus, "%d %d %b\n", edge_time, level, word);
        end while (fields == 3);
        if (fields != -1)
            $fatal(1, "replay: unreadable stimulus line after %0d ps", previous_time);

        #(period / 4);
        $fclose(codes);
        $finish;
    end

    // code and valid just after every replayed rising edge
    always @(posedge clk)
        if (replaying)
            #1 $fdisplay(codes, "%0d %b %b", previous_time, code, valid);

endmodule
