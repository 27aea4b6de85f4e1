// ---------------------------------------------------------------------------
// tb_tresa_seq_model.sv Self-checking bench of the sequencer around the model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_tresa_seq_model;

    localparam int      CHANNELS    = 8;
    localparam realtime PERIOD      = 1000.0;
    localparam realtime RELEASE     = 3250.0;
    localparam int      SEED        = 20261222;
    localparam int      RANDOM_SETS = 6;

    // ---------------------------------------------------------------------------
    // Model and pins
    // ---------------------------------------------------------------------------

    logic                        clk, rst_n, mode, done;
    logic [CHANNELS-1:0]         en;
    logic [11:0]                 code [CHANNELS];
    real                         vout [CHANNELS];

    tresa_model dut (
        .VDDA  (3.3),     .VDDL  (1.2),     .VSS   (0.0),     .VREF  (0.3),
        .CLK   (clk),     .RST_N (rst_n),   .MODE  (mode),    .EN    (en),
        .CODE0 (code[0]), .CODE1 (code[1]), .CODE2 (code[2]), .CODE3 (code[3]),
        .CODE4 (code[4]), .CODE5 (code[5]), .CODE6 (code[6]), .CODE7 (code[7]),
        .VOUT0 (vout[0]), .VOUT1 (vout[1]), .VOUT2 (vout[2]), .VOUT3 (vout[3]),
        .VOUT4 (vout[4]), .VOUT5 (vout[5]), .VOUT6 (vout[6]), .VOUT7 (vout[7]),
        .DONE  (done)
    );

    `include "seq_reference.svh"

    // ph1 while CLK is high; the sequencer moves on its falling edge
    initial begin
        clk = 1'b1;
        forever #(PERIOD / 2) clk = !clk;
    end

    // Sequencer outputs inside the model, in the order of the reference
    logic [11:0] observed;

    assign observed = {done, dut.sel, dut.rst, dut.coarse, dut.fine};

    // ---------------------------------------------------------------------------
    // Figures of the model
    // ---------------------------------------------------------------------------

    real step, coarse_mismatch, sum_err_range, pedestal_range, vref;
    real hold_leak_rate, sum_leak_rate, settle_residue;

    // Spread of a table's values, and its largest magnitude
    function automatic real table_spread(input int index);
        real low, high;
        low  = dut.row_value[index][0];
        high = low;
        for (int row = 1; row < dut.rows[index]; row++) begin
            if (dut.row_value[index][row] < low)  low  = dut.row_value[index][row];
            if (dut.row_value[index][row] > high) high = dut.row_value[index][row];
        end
        return high - low;
    endfunction

    function automatic real table_peak(input int index);
        real peak;
        peak = 0.0;
        for (int row = 0; row < dut.rows[index]; row++)
            if ($abs(dut.row_value[index][row]) > peak) peak = $abs(dut.row_value[index][row]);
        return peak;
    endfunction

    // A closed gate settles for two periods from at most the full range
    task automatic read_figures();
        step            = dut.scalar_value[dut.FINE_STEP];
        coarse_mismatch = $abs(dut.scalar_value[dut.COARSE_STEP] - REFERENCE_COARSE * step);
        vref            = dut.scalar_value[dut.VREF_BENCH];
        sum_err_range   = table_spread(dut.SUM_ERR);
        pedestal_range  = table_spread(dut.PEDESTAL);
        hold_leak_rate  = $max(table_peak(dut.HOLD_LEAK_LOW), table_peak(dut.HOLD_LEAK_HIGH))
                          / dut.scalar_value[dut.HOLD_CAP];
        sum_leak_rate   = table_peak(dut.SUM_LEAK) / dut.scalar_value[dut.CINT];
        settle_residue  = 2.4 * $exp(-2.0 * PERIOD * 1e-9 / table_peak(dut.HOLD_TAU));
    endtask

    // Tolerance of a held level from the line V0 + code x step, in volts.
    // The SUM error enters RAMP once and scales the charge of every step, a
    // coarse step differs from 64 fine ones, the pedestal varies with level,
    // and the hold and C_int leak through the pass. The leak terms cover the
    // whole pass, and 0.05 LSB covers rounding.
    function automatic real tolerance(input int level_code, input int coarse_steps, input int periods);
        real span;
        span = periods * PERIOD * 1e-9;
        return 0.05 * step + sum_err_range + level_code * step * sum_err_range / vref
               + coarse_steps * coarse_mismatch + pedestal_range + settle_residue
               + (hold_leak_rate + sum_leak_rate) * span;
    endfunction

    // ---------------------------------------------------------------------------
    // Results
    // ---------------------------------------------------------------------------

    int  failures       = 0;
    int  fast_cycles    = 0;
    int  precise_cycles = 0;
    int  passes         = 0;
    real code_zero_level;
    bit  code_zero_known = 1'b0;
    real last_level [CHANNELS];
    real worst_margin   = 1.0e30;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s", what);
    endtask

    // ---------------------------------------------------------------------------
    // One pass
    // ---------------------------------------------------------------------------

    logic [CHANNELS-1:0]       next_en;
    logic [CHANNELS-1:0][11:0] next_code;
    bit                        next_mode;

    task automatic apply_pins();
        mode = next_mode;
        en   = next_en;
        foreach (code[i]) code[i] = next_code[i];
    endtask

    // Follows the pass from its reset period to its DONE period. The pins of
    // the next pass are applied once DONE is seen, before the sequencer reads
    // them at the end of that period.
    task automatic run_pass(input string name);
        bit                        precise, sequence_ok, gear_ok;
        logic [CHANNELS-1:0]       enabled, pending;
        logic [CHANNELS-1:0][11:0] codes;
        int                        count, coarse_steps [CHANNELS], coarse_so_far, length, waited, limit;
        int                        nearest, dwell [CHANNELS];
        real                       error, allowed;
        string                     gear;

        precise = mode;
        enabled = en;
        foreach (code[i]) codes[i] = code[i];
        expect_pass(precise, enabled, codes);
        limit = 2 * expected_outputs.size() + 200;

        // Reset period
        waited = 0;
        do begin
            @(posedge clk);
            waited++;
        end while (observed !== OUT_RST && waited <= 4);
        if (observed !== OUT_RST) begin
            fail($sformatf("%s: no reset period", name));
            return;
        end

        // Periods against the reference and the gear rule on what is seen
        sequence_ok   = 1'b1;
        gear_ok       = 1'b1;
        count         = 0;
        coarse_so_far = 0;
        pending       = enabled;
        foreach (dwell[i]) dwell[i] = 0;
        length = 0;
        forever begin
            if (length < expected_outputs.size() && observed !== expected_outputs[length] && sequence_ok) begin
                sequence_ok = 1'b0;
                fail($sformatf("%s: period %0d gives %b, expected %b", name, length, observed,
                               expected_outputs[length]));
            end
            length++;

            if (observed[1] || observed[0]) begin
                nearest = REFERENCE_TOP + 1;
                for (int i = 0; i < CHANNELS; i++)
                    if (pending[i] && codes[i] >= count && codes[i] < nearest)
                        nearest = codes[i];
                if (gear_ok && (observed[1] !== (!precise && nearest - count >= REFERENCE_COARSE)
                                || observed[1] === observed[0])) begin
                    gear_ok = 1'b0;
                    gear    = observed[1] ? "coarse" : "fine";
                    fail($sformatf("%s: %s step at count %0d, next code %0d", name, gear, count,
                                   nearest));
                end
                if (observed[1]) coarse_so_far++;
                count += observed[1] ? REFERENCE_COARSE : 1;
            end
            for (int i = 0; i < CHANNELS; i++)
                if (observed[3 + i]) begin
                    dwell[i]++;
                    pending[i]      = 1'b0;
                    coarse_steps[i] = coarse_so_far;
                end

            if (observed[11] === 1'b1) break;
            if (length > limit) begin
                fail($sformatf("%s: no DONE within %0d periods", name, limit));
                return;
            end
            @(posedge clk);
        end

        if (length != expected_outputs.size())
            fail($sformatf("%s: pass of %0d periods, expected %0d", name, length, expected_outputs.size()));
        if (precise) precise_cycles = length > precise_cycles ? length : precise_cycles;
        else         fast_cycles    = length > fast_cycles    ? length : fast_cycles;
        $display("%s: %0d periods", name, length);

        // Levels, late in the DONE period, when every gate is open again
        #1 apply_pins();
        #(PERIOD / 2 - 100);
        passes++;
        for (int i = 0; i < CHANNELS; i++) begin
            if (!enabled[i]) begin
                if (dwell[i] != 0)
                    fail($sformatf("%s: disabled channel %0d dwelt %0d periods", name, i, dwell[i]));
                allowed = 1e-6 + hold_leak_rate * length * PERIOD * 1e-9;
                error   = vout[i] - last_level[i];
                if ($abs(error) > allowed)
                    fail($sformatf("%s: disabled channel %0d moved by %.3f mV", name, i, error * 1e3));
                last_level[i] = vout[i];
                continue;
            end
            if (dwell[i] != 2)
                fail($sformatf("%s: channel %0d dwelt %0d periods", name, i, dwell[i]));
            if (!code_zero_known && codes[i] == 0) begin
                code_zero_level = vout[i];
                code_zero_known = 1'b1;
                error = code_zero_level - dut.scalar_value[dut.RESET_LEVEL]
                        - dut.lookup(dut.PEDESTAL, dut.scalar_value[dut.RESET_LEVEL]);
                if ($abs(error) > tolerance(0, 0, length))
                    fail($sformatf("%s: code-0 level %.6f V is %.3f mV from the reset level", name,
                                   code_zero_level, error * 1e3));
            end
            if (!code_zero_known)
                $fatal(1, "the first pass must hold a channel at code 0");
            error   = vout[i] - (code_zero_level + codes[i] * step);
            allowed = tolerance(codes[i], coarse_steps[i], length);
            if (allowed - $abs(error) < worst_margin) worst_margin = allowed - $abs(error);
            if ($abs(error) > allowed)
                fail($sformatf("%s: channel %0d at code %0d holds %.6f V, %.2f LSB off, tolerance %.2f LSB",
                               name, i, codes[i], vout[i], error / step, allowed / step));
            last_level[i] = vout[i];
        end
    endtask

    // ---------------------------------------------------------------------------
    // Code sets
    // ---------------------------------------------------------------------------

    string                       case_name  [$];
    bit                          case_mode  [$];
    logic [CHANNELS-1:0]         case_en    [$];
    logic [CHANNELS-1:0][11:0]   case_codes [$];

    task automatic add_case(input string name, input bit mode_value, input logic [CHANNELS-1:0] en_value,
                            input int c0, c1, c2, c3, c4, c5, c6, c7);
        logic [CHANNELS-1:0][11:0] codes;
        codes = {12'(c7), 12'(c6), 12'(c5), 12'(c4), 12'(c3), 12'(c2), 12'(c1), 12'(c0)};
        case_name.push_back({mode_value ? "precise " : "fast ", name});
        case_mode.push_back(mode_value);
        case_en.push_back(en_value);
        case_codes.push_back(codes);
    endtask

    int seed = SEED;

    task automatic add_random(input string name, input bit mode_value);
        int c [CHANNELS];
        foreach (c[i]) c[i] = $urandom(seed) % 4096;
        add_case(name, mode_value, 8'hff, c[0], c[1], c[2], c[3], c[4], c[5], c[6], c[7]);
    endtask

    task automatic add_cases();
        for (int m = 0; m < 2; m++) begin
            add_case("specification codes 0 644 1930 3213 4002", m[0], 8'h1f, 0, 644, 1930, 3213, 4002, 0, 0, 0);
            add_case("worst codes 63 ... 441 4088", m[0], 8'hff, 63, 126, 189, 252, 315, 378, 441, 4088);
            add_case("eight equal codes 1000", m[0], 8'hff, 1000, 1000, 1000, 1000, 1000, 1000, 1000, 1000);
            add_case("EN = 0", m[0], 8'h00, 0, 0, 0, 0, 0, 0, 0, 0);
            add_case("EN = 0x84 after EN = 0", m[0], 8'h84, 0, 0, 5, 0, 0, 0, 0, 3000);
            for (int i = 0; i < RANDOM_SETS; i++)
                add_random($sformatf("random set %0d", i), m[0]);
            // Gaps of exactly 64, 63 and 65 counts, and the top code
            if (m == 0)
                add_case("gear boundaries", 1'b0, 8'hff, 64, 128, 1024, 1087, 1152, 4032, 4095, 0);
            else
                add_case("gear boundaries", 1'b1, 8'hff, 4095, 64, 0, 1, 2000, 2063, 2127, 2192);
        end
        add_case("gear boundaries after a change of mode", 1'b0, 8'hff, 4095, 64, 0, 1, 2000, 2063, 2127, 2192);
    endtask

    // ---------------------------------------------------------------------------
    // Run
    // ---------------------------------------------------------------------------

    task automatic stage_case(input int index);
        next_mode = case_mode[index];
        next_en   = case_en[index];
        next_code = case_codes[index];
    endtask

    initial begin
        rst_n = 1'b0;
        add_cases();
        #0 read_figures();
        foreach (last_level[i]) last_level[i] = vout[i];

        // Holds start at 0 V, and the first pass holds a channel at code 0
        stage_case(0);
        apply_pins();
        #(RELEASE) rst_n = 1'b1;

        foreach (case_name[k]) begin
            stage_case(k + 1 < case_name.size() ? k + 1 : k);
            run_pass(case_name[k]);
        end

        $display("%0d passes, smallest level margin %.2f LSB", passes, worst_margin / step);
        $display("fast_cycles = %0d", fast_cycles);
        $display("precise_cycles = %0d", precise_cycles);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(PERIOD * 200000);
        $fatal(1, "time-out");
    end

endmodule
