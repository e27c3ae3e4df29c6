// Reset test of the sequencer in Icarus: output bits left unknown by rst_n (scripts/logic_bench.sh)
`timescale 1ns/10ps

module logic_reset;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        enable = 1'b1;
    logic        long_mode = 1'b1;
    logic        cmp = 1'b1;
    logic        bias_en, int_en, ref_en, int_reset;
    logic [8:0]  dem;
    logic [12:0] code;
    logic        valid, ready, error;

    gimslope_seq sequencer (
        .clk, .rst_n, .enable, .long_mode, .cmp,
        .bias_en, .int_en, .ref_en, .int_reset, .dem,
        .code, .valid, .ready, .error
    );

    // Every output bit, and those seen unknown in or after reset
    localparam int Bits = 29;
    wire  [Bits-1:0] outputs = {bias_en, int_en, ref_en, int_reset, dem, code, valid, ready, error};
    logic [Bits-1:0] unknown_in_reset = '0;
    logic [Bits-1:0] unknown_after_reset = '0;
    int              samples_in_reset = 0;
    int              samples_after_reset = 0;

    bit clock_on = 1'b0;
    always #50 if (clock_on) clk = ~clk;

    // The comparator input toggles every 70 ns, off the clock's grid
    always #70 cmp = ~cmp;

    task automatic sample_in_reset;
        for (int k = 0; k < Bits; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown_in_reset[k] = 1'b1;
        samples_in_reset++;
    endtask

    task automatic sample_after_reset;
        for (int k = 0; k < Bits; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown_after_reset[k] = 1'b1;
        samples_after_reset++;
    endtask

    function automatic int ones(input logic [Bits-1:0] mask);
        ones = 0;
        for (int k = 0; k < Bits; k++) ones += mask[k];
    endfunction

    initial begin
        // rst_n from unknown to low with the clock stopped: only the
        // asynchronous reset can clear the outputs
        #10 rst_n = 1'b0;
        #5 sample_in_reset();

        // Held low with the clock running, enable and long_mode high
        clock_on = 1'b1;
        repeat (8) begin
            @(negedge clk);
            sample_in_reset();
        end
        #20 rst_n = 1'b1;
        repeat (6) begin
            @(negedge clk);
            sample_after_reset();
        end

        // Again in the middle of a run, between clock edges, with the inputs low
        repeat (300) @(posedge clk);
        enable = 1'b0;
        long_mode = 1'b0;
        #30 rst_n = 1'b0;
        #1 sample_in_reset();
        repeat (4) begin
            @(negedge clk);
            sample_in_reset();
        end
        #20 rst_n = 1'b1;
        repeat (6) begin
            @(negedge clk);
            sample_after_reset();
        end

        $display("output_bits = %0d", Bits);
        $display("reset_samples = %0d", samples_in_reset + samples_after_reset);
        $display("unknown_in_reset = %0d", ones(unknown_in_reset));
        $display("unknown_after_reset = %0d", ones(unknown_after_reset));
        $display("unknown_outputs = %0d", ones(unknown_in_reset | unknown_after_reset));
        $finish;
    end

endmodule
