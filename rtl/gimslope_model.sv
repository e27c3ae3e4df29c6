// 10 ps precision, as the sequencer: a comparator crossing lands within
// 1 uV of the threshold at the slope of I_R on 20 pF.
`timescale 1ns/10ps

// Real-number model of Gimslope's analog part: the core and steering as the
// two currents I_P and I_R of the unit that the pointer names, the integrator
// as the charge balance on its capacitor, and the comparator as a threshold
// with an offset and a delay. The sequencer RTL drives it exactly as it
// drives the transistors. Every figure comes from the block runs of the same
// corner and temperature, through plusargs (scripts/model_bench.tcl); the
// defaults are the typical corner at 27 C.
module gimslope_model (
    input  logic       clk,
    input  logic       bias_en,
    input  logic       int_en,
    input  logic       ref_en,
    input  logic       int_reset,
    input  logic [8:0] dem,
    output logic       cmp
);

    // Block data
    real ip [0:8];            // I_P into the summing node at each pointer position, A
    real ir [0:8];            // I_R out of it, A
    real capacitor;           // integrating capacitor, F
    real cmp_offset;          // comparator threshold on the capacitor voltage, V
    real cmp_delay;           // comparator delay, ns
    real reset_level;         // capacitor voltage as the reset switch opens, V
    real step_int_on;         // capacitor voltage step as I_P turns to the summing node, V
    real step_ref_off;        // the same as I_R turns to its dump, V
    real step_int_to_ref;     // the same as I_P leaves and I_R arrives on one edge, V
    real rotate_error;        // mean fractional error of I_P in the pass after a pointer step
    real droop_ip_shift;      // mean change of I_P under droops at every clock edge, A
    real droop_ir_shift;      // the same for I_R, A
    integer droops;           // 1: 100 mV, 2 ns droops at every clock edge

    // Charge balance: vcap = vint - sum, falling while I_P flows
    real    vcap;             // capacitor voltage at time_last, V
    real    slope;            // its slope, V/ns
    real    time_last;        // ns
    real    time_edge;        // last clock edge, ns
    integer unit;             // pointer position, -1 when dem is not one-hot
    logic   after_rotate;     // the pointer has moved since I_P last flowed
    logic   int_was, ref_was, reset_was;
    integer faults;           // pointer not one-hot while a current flows

    logic cmp_level;          // comparator input above its threshold
    event changed;

    function automatic integer pointer(input logic [8:0] lines);
        pointer = -1;
        if ($onehot(lines))
            for (int k = 0; k < 9; k++)
                if (lines[k]) pointer = k;
    endfunction

    initial begin : load
        real value;
        ip = '{1.0e-6, 1.0e-6, 1.0e-6, 1.0e-6, 1.0e-6, 1.0e-6, 1.0e-6, 1.0e-6, 1.0e-6};
        ir = '{1.587e-6, 1.587e-6, 1.587e-6, 1.587e-6, 1.587e-6, 1.587e-6, 1.587e-6,
               1.587e-6, 1.587e-6};
        capacitor      = 20e-12;
        cmp_offset     = 0.0;
        cmp_delay      = 0.0;
        reset_level    = 0.0;
        step_int_on    = 0.0;
        step_ref_off   = 0.0;
        step_int_to_ref = 0.0;
        rotate_error   = 0.0;
        droop_ip_shift = 0.0;
        droop_ir_shift = 0.0;
        droops         = 0;
        for (int k = 0; k < 9; k++) begin
            value = ip[k];
            void'($value$plusargs($sformatf("ip%0d=%%f", k), value));
            ip[k] = value;
            value = ir[k];
            void'($value$plusargs($sformatf("ir%0d=%%f", k), value));
            ir[k] = value;
        end
        void'($value$plusargs("capacitor=%f", capacitor));
        void'($value$plusargs("cmp_offset=%f", cmp_offset));
        void'($value$plusargs("cmp_delay=%f", cmp_delay));
        void'($value$plusargs("reset_level=%f", reset_level));
        void'($value$plusargs("step_int_on=%f", step_int_on));
        void'($value$plusargs("step_ref_off=%f", step_ref_off));
        void'($value$plusargs("step_int_to_ref=%f", step_int_to_ref));
        void'($value$plusargs("rotate_error=%f", rotate_error));
        void'($value$plusargs("droop_ip_shift=%f", droop_ip_shift));
        void'($value$plusargs("droop_ir_shift=%f", droop_ir_shift));
        void'($value$plusargs("droops=%d", droops));

        vcap         = 0.0;
        slope        = 0.0;
        time_last    = 0.0;
        time_edge    = 0.0;
        unit         = 0;
        after_rotate = 1'b0;
        faults       = 0;
        int_was      = 1'b0;
        ref_was      = 1'b0;
        reset_was    = 1'b1;
        cmp_level    = 1'b0;
    end

    // Carry the charge balance forward to now
    task automatic advance;
        vcap      = vcap + slope * ($realtime - time_last);
        time_last = $realtime;
    endtask

    // I_P lowers vcap and I_R raises it, both by I/C. Only the currents that
    // reach the summing node count; the others go to the dump.
    task automatic new_slope;
        real current;
        current = 0.0;
        if (bias_en && !int_reset && unit >= 0) begin
            if (int_en) current -= ip[unit] * (after_rotate ? 1.0 + rotate_error : 1.0);
            if (ref_en) current += ir[unit];
        end
        if (bias_en && (int_en || ref_en) && unit < 0) faults++;
        slope = 1e-9 * current / capacitor;
    endtask

    // Switch events: the charge that each one leaves on the capacitor, as a
    // step of its voltage. I_P leaving and I_R arriving always share an edge.
    always @(bias_en, int_en, ref_en, int_reset, dem) begin
        advance();
        if (int_reset || !bias_en) begin
            vcap      = 0.0;
            int_was   = 1'b0;
            ref_was   = 1'b0;
            reset_was = 1'b1;
        end else begin
            if (reset_was) vcap = reset_level;
            if (int_en && !int_was) vcap += step_int_on;
            if (!int_en && int_was) vcap += step_int_to_ref;
            if (!ref_en && ref_was) vcap += step_ref_off;
            int_was   = int_en;
            ref_was   = ref_en;
            reset_was = 1'b0;
        end
        if (pointer(dem) != unit) begin
            unit         = pointer(dem);
            after_rotate = 1'b1;
        end
        new_slope();
        -> changed;
    end

    // The pass that follows a pointer step carries the core's settling, and
    // the one after it does not.
    always @(negedge int_en) begin
        advance();
        after_rotate = 1'b0;
        new_slope();
    end

    // Supply droops at every clock edge: the charge that they bring with
    // the current flowing into the summing node, as the mean shift of that
    // current over the half period since the last edge
    always @(clk) begin
        if (droops && bias_en && !int_reset && unit >= 0) begin
            advance();
            vcap -= (int_en ? droop_ip_shift : 0.0) * 1e-9 * ($realtime - time_edge) / capacitor;
            vcap += (ref_en ? droop_ir_shift : 0.0) * 1e-9 * ($realtime - time_edge) / capacitor;
            -> changed;
        end
        time_edge = $realtime;
    end

    // Comparator: wait for the predicted crossing of the threshold or for
    // any change of the balance, whichever comes first
    always begin : comparator
        real wait_ns;
        advance();
        cmp_level = vcap > cmp_offset;
        wait_ns   = 1e12;
        if (slope > 0.0 && !cmp_level) wait_ns = (cmp_offset - vcap) / slope;
        if (slope < 0.0 && cmp_level)  wait_ns = (cmp_offset - vcap) / slope;
        fork : watch
            begin
                #(wait_ns);
                advance();
                vcap      = cmp_offset + ((slope > 0.0) ? 1e-12 : -1e-12);
                cmp_level = slope > 0.0;
                disable watch;
            end
            begin
                @(changed);
                disable watch;
            end
        join
    end

    always @(cmp_level) cmp <= #(cmp_delay) cmp_level;

    initial cmp = 1'b0;

endmodule
