// Model code bench: run by scripts/model_bench.tcl, one vvp run per temperature and supply
`timescale 1ns/10ps

// The sequencer RTL around the real-number model, a 10 MHz clock, reset and
// enable; it prints every code that valid strobes, "codes" of them, in the
// mode that +long_mode names, then stops.
module model_code;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        enable = 1'b0;
    logic        long_mode = 1'b0;
    logic        cmp;
    logic        bias_en, int_en, ref_en, int_reset;
    logic [8:0]  dem;
    logic [12:0] code;
    logic        valid, ready, error;

    integer codes = 1;
    integer mode = 0;
    integer seen = 0;
    real    cycle_limit;

    gimslope_seq sequencer (
        .clk, .rst_n, .enable, .long_mode, .cmp,
        .bias_en, .int_en, .ref_en, .int_reset, .dem,
        .code, .valid, .ready, .error
    );

    gimslope_model analog (
        .clk, .bias_en, .int_en, .ref_en, .int_reset, .dem, .cmp
    );

    always #50 clk = ~clk;

    initial begin
        void'($value$plusargs("codes=%d", codes));
        void'($value$plusargs("long_mode=%d", mode));
        long_mode = mode != 0;
        #230 rst_n = 1'b1;
        #400 enable = 1'b1;
    end

    always @(posedge clk)
        if (valid) begin
            seen++;
            $display("code = %0d", code);
            $display("code_time_ns = %0.1f", $realtime);
            if (seen == codes) begin
                $display("model_faults = %0d", analog.faults);
                $finish;
            end
        end

    always @(posedge error) $display("error at %0.1f ns", $realtime);

    // a run that never strobes must stop and say so
    initial begin
        cycle_limit = 20000.0 * codes * (mode != 0 ? 32 : 1);
        #(cycle_limit * 100.0);
        $display("model bench: no code after %0.0f cycles", cycle_limit);
        $fatal(1);
    end

endmodule
