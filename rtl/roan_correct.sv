// ==============================================================================
// roan_correct.sv - delay alignment and redundant-digit addition
// ==============================================================================

module roan_correct (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [17:0] raw,
    output logic [9:0]  code,
    output logic        valid
);

    localparam int unsigned STAGES      = 8;
    localparam int unsigned WAIT_CYCLES = 256;
    localparam int unsigned SYNC_DEPTH  = 2;

    // ------------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------------

    // rst_n clears every flop at once but is released on a rising edge, so
    // no flop sees its reset removed close to its own clock edge.
    logic [SYNC_DEPTH-1:0] reset_sync;
    logic                  run_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[SYNC_DEPTH-2:0], 1'b1};

    assign run_n = reset_sync[SYNC_DEPTH-1];

    // ------------------------------------------------------------------------
    // Capture and alignment
    // ------------------------------------------------------------------------

    // Pair k is raw[2k-1:2k-2], {H, L} of stage k or {b1, b0} of the flash
    // for k = 9. Stage k decides k-1 half cycles after the sampling instant
    // and is captured half a cycle later, so the flash arrives 4.5 cycles
    // after its sample. Each delay line brings its pair level with the flash.
    logic [9:0] term [1:STAGES+1];

    for (genvar k = 1; k <= STAGES + 1; k++) begin : pair
        localparam int unsigned DEPTH = 5 - k / 2;

        logic [1:0]            captured;
        logic [DEPTH-1:0][1:0] line;

        // Even stages decide just after the rising edge, so they are captured
        // on the falling edge. Clocking on both edges is deliberate, and the
        // path from these flops to the rising edge is a half-cycle path.
        if (k % 2 == 0) begin : falling
            always_ff @(negedge clk or negedge run_n)
                if (!run_n) captured <= '0;
                else        captured <= raw[2*k-1 -: 2];
        end else begin : rising
            assign captured = raw[2*k-1 -: 2];
        end

        // delay line, newest in line[0]
        always_ff @(posedge clk or negedge run_n)
            if (!run_n) line <= '0;
            else begin
                line[0] <= captured;
                for (int i = 1; i < DEPTH; i++)
                    line[i] <= line[i-1];
            end

        // stage digit H + L at weight 2^(9-k), flash {b1, b0} in binary
        if (k <= STAGES) begin : stage
            assign term[k] = (10'(line[DEPTH-1][1]) + 10'(line[DEPTH-1][0])) << (9 - k);
        end else begin : flash
            assign term[k] = 10'(line[DEPTH-1]);
        end
    end

    // ------------------------------------------------------------------------
    // Redundant-digit addition
    // ------------------------------------------------------------------------

    logic [9:0] sum;

    always_comb begin
        sum = '0;
        for (int k = 1; k <= STAGES + 1; k++)
            sum = sum + term[k];
    end

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) code <= '0;
        else        code <= sum;

    // ------------------------------------------------------------------------
    // Valid after the start-up wait
    // ------------------------------------------------------------------------

    // The synchronizer takes SYNC_DEPTH of the rising edges, so valid rises
    // on the WAIT_CYCLES-th rising edge after rst_n is released.
    logic [7:0] count;

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            count <= '0;
            valid <= 1'b0;
        end else if (!valid) begin
            count <= count + 8'd1;
            valid <= (count == 8'(WAIT_CYCLES - SYNC_DEPTH - 1));
        end

endmodule
