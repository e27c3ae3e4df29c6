// 10 ps precision: ngspice can step back a few ps after the co-simulated sequencer
// has advanced, and the shim reports any step back of more than one tick.
`timescale 1ns/10ps

// Dual-slope sequencer of Gimslope. After SETTLE and ARM, ZERO brings the
// integrator onto the comparator threshold, and every pass then integrates
// I_P for 128 cycles and removes the charge with I_R until the comparator
// trips, counting the cycles. The code is one pass, or the sum of 32 passes in
// long mode, and the unit that plays Q1 moves by one after every pass.
module gimslope_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        long_mode,
    input  logic        cmp,
    output logic        bias_en,
    output logic        int_en,
    output logic        ref_en,
    output logic        int_reset,
    output logic [8:0]  dem,
    output logic [12:0] code,
    output logic        valid,
    output logic        ready,
    output logic        error
);

    localparam int SettleCycles    = 256;
    localparam int ClearCycles     = 16;
    localparam int ArmCycles       = 16;
    localparam int ZeroLimit       = 64;
    localparam int IntegrateCycles = 128;
    localparam int DeintLimit      = 2 * IntegrateCycles + 16;
    localparam int RotateCycles    = 32;
    localparam int LongPasses      = 32;
    localparam int CodeMax         = 8191;

    typedef enum logic [2:0] {
        OFF,
        SETTLE,
        CLEAR,
        ARM,
        ZERO,
        INTEGRATE,
        DEINTEGRATE,
        ROTATE
    } phase_t;

    // Reset release
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Input synchronisers
    logic [1:0] cmp_sync, enable_sync, mode_sync;
    logic       cmp_high, enabled, long_wanted;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            cmp_sync    <= 2'b00;
            enable_sync <= 2'b00;
            mode_sync   <= 2'b00;
        end else begin
            cmp_sync    <= {cmp_sync[0], cmp};
            enable_sync <= {enable_sync[0], enable};
            mode_sync   <= {mode_sync[0], long_mode};
        end

    assign cmp_high    = cmp_sync[1];
    assign enabled     = enable_sync[1];
    assign long_wanted = mode_sync[1];

    // State
    phase_t      phase, phase_next;
    logic [8:0]  count, count_next;
    logic [8:0]  cycles;
    logic        long_active, long_active_next;
    logic [4:0]  pass, pass_next;
    logic [13:0] sum, sum_next;
    logic [13:0] total;
    logic [12:0] total_code;
    logic [8:0]  dem_rotated;
    logic [8:0]  dem_next;
    logic [12:0] code_next;
    logic        valid_next, ready_next, error_next;
    logic        mode_changed;
    logic        low_seen, low_seen_next;

    assign cycles       = count + 9'd1;
    assign total        = sum + 14'(cycles);
    assign total_code   = (total > 14'(CodeMax)) ? 13'(CodeMax) : total[12:0];
    assign dem_rotated  = {dem[7:0], dem[8]};
    assign mode_changed = long_wanted != long_active;

    always_comb begin
        phase_next       = phase;
        count_next       = cycles;
        long_active_next = long_active;
        pass_next        = pass;
        sum_next         = sum;
        dem_next         = dem;
        code_next        = code;
        valid_next       = 1'b0;
        ready_next       = ready && !mode_changed;
        error_next       = error;
        low_seen_next    = low_seen || !cmp_high;

        case (phase)
            OFF: begin
                count_next       = '0;
                long_active_next = long_wanted;
                if (enabled) phase_next = SETTLE;
            end

            SETTLE:
                if (cycles == 9'(SettleCycles)) begin
                    phase_next = ARM;
                    count_next = '0;
                end

            CLEAR:
                if (cycles == 9'(ClearCycles)) begin
                    phase_next = ARM;
                    count_next = '0;
                end

            ARM:
                if (cycles == 9'(ArmCycles)) begin
                    phase_next = ZERO;
                    count_next = '0;
                end

            // ZERO and DEINTEGRATE end only on a comparator that was seen
            // low in the same phase, so that one stuck high runs them into
            // their limits instead of strobing codes of one count.
            ZERO:
                if (cmp_high && low_seen) begin
                    phase_next = INTEGRATE;
                    count_next = '0;
                end else if (cycles == 9'(ZeroLimit)) begin
                    phase_next = CLEAR;
                    count_next = '0;
                end

            INTEGRATE:
                if (cycles == 9'(IntegrateCycles)) begin
                    phase_next = DEINTEGRATE;
                    count_next = '0;
                end

            // The count includes the cycle in which the synchronised cmp is
            // seen, exactly as ZERO does, so the latency cancels.
            DEINTEGRATE:
                if (cmp_high && low_seen) begin
                    phase_next = ROTATE;
                    count_next = '0;
                    dem_next   = dem_rotated;
                    if (mode_changed) begin
                        long_active_next = long_wanted;
                        pass_next        = '0;
                        sum_next         = '0;
                        dem_next         = 9'd1;
                    end else if (!long_active) begin
                        code_next  = 13'(cycles);
                        valid_next = 1'b1;
                        ready_next = 1'b1;
                    end else if (pass == 5'(LongPasses - 1)) begin
                        code_next  = total_code;
                        valid_next = 1'b1;
                        ready_next = 1'b1;
                        pass_next  = '0;
                        sum_next   = '0;
                        dem_next   = 9'd1;
                    end else begin
                        pass_next = pass + 5'd1;
                        sum_next  = total;
                    end
                end else if (cycles == 9'(DeintLimit)) begin
                    phase_next = CLEAR;
                    count_next = '0;
                end

            ROTATE:
                if (cycles == 9'(RotateCycles)) begin
                    phase_next = INTEGRATE;
                    count_next = '0;
                end

            default: phase_next = OFF;
        endcase

        // Limit reached
        if (phase_next == CLEAR && phase != CLEAR) begin
            error_next = 1'b1;
            pass_next  = '0;
            sum_next   = '0;
            dem_next   = 9'd1;
        end

        if (phase_next != phase) low_seen_next = 1'b0;

        // A new ARM starts the long sum afresh in the wanted mode
        if (phase_next == ARM && phase != ARM) begin
            long_active_next = long_wanted;
            pass_next        = '0;
            sum_next         = '0;
        end

        if (!enabled) begin
            phase_next = OFF;
            count_next = '0;
            pass_next  = '0;
            sum_next   = '0;
            dem_next   = 9'd1;
            valid_next = 1'b0;
            ready_next = 1'b0;
            error_next = 1'b0;
        end
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            phase       <= OFF;
            count       <= '0;
            low_seen    <= 1'b0;
            long_active <= 1'b0;
            pass        <= '0;
            sum         <= '0;
        end else begin
            phase       <= phase_next;
            count       <= count_next;
            low_seen    <= low_seen_next;
            long_active <= long_active_next;
            pass        <= pass_next;
            sum         <= sum_next;
        end

    // Registered outputs
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            bias_en   <= 1'b0;
            int_en    <= 1'b0;
            ref_en    <= 1'b0;
            int_reset <= 1'b1;
            dem       <= 9'd1;
            code      <= '0;
            valid     <= 1'b0;
            ready     <= 1'b0;
            error     <= 1'b0;
        end else begin
            bias_en   <= phase_next != OFF;
            int_en    <= phase_next == ARM || phase_next == INTEGRATE;
            ref_en    <= phase_next == ZERO || phase_next == DEINTEGRATE;
            int_reset <= phase_next == OFF || phase_next == SETTLE || phase_next == CLEAR;
            dem       <= dem_next;
            code      <= code_next;
            valid     <= valid_next;
            ready     <= ready_next;
            error     <= error_next;
        end

endmodule
