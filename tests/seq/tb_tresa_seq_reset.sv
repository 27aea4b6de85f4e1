// ---------------------------------------------------------------------------
// tb_tresa_seq_reset.sv Reset test of the sequencer
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_tresa_seq_reset;

    localparam int  CHANNELS   = 8;
    localparam real PERIOD     = 1000.0;
    localparam int  WAIT_LIMIT = 3;

    // Pins and RST_N are unknown until the test drives them
    logic                        clk   = 1'b0;
    logic                        rst_n = 1'bx;
    logic                        mode  = 1'bx;
    logic [CHANNELS-1:0]         en    = 'x;
    logic [CHANNELS-1:0][11:0]   code  = 'x;
    logic                        fine, coarse, rst, done;
    logic [CHANNELS-1:0]         sel;
    logic [11:0]                 outputs;

    assign outputs = {done, sel, rst, coarse, fine};

    tresa_seq dut (.*);

    `include "seq_reference.svh"

    always #(PERIOD / 2) clk = ~clk;

    // Every unknown or wrong output bit counts once
    int unknown_outputs = 0;
    int checks          = 0;
    int shown           = 0;

    task automatic compare(input logic [11:0] expected, input string what);
        int wrong;
        wrong = 0;
        for (int i = 0; i < 12; i++)
            if (outputs[i] !== expected[i]) wrong++;
        checks++;
        if (wrong != 0) begin
            unknown_outputs += wrong;
            if (shown++ < 20) $display("FAIL %s: outputs %b, expected %b", what, outputs, expected);
        end
    endtask

    // ---------------------------------------------------------------------------
    // Reset, release and the passes that follow
    // ---------------------------------------------------------------------------

    task automatic assert_reset(input string name);
        rst_n = 1'b0;
        #1 compare('0, {name, ": at assertion"});
    endtask

    task automatic hold_reset(input string name);
        repeat (2) begin
            @(posedge clk) #1 compare('0, {name, ": held over a rising edge"});
            @(negedge clk) #1 compare('0, {name, ": held over a falling edge"});
        end
    endtask

    // The offset is taken from a rising edge: negative releases before it
    task automatic release_reset(input real offset);
        @(negedge clk);
        #(PERIOD / 2 + offset) rst_n = 1'b1;
    endtask

    // Idle periods until the first reset period, then the periods of one pass
    task automatic follow_first_pass(input string name);
        int waited;
        waited = 0;
        forever begin
            @(negedge clk);
            if (outputs === OUT_RST) break;
            compare('0, $sformatf("%s: period %0d after release", name, waited));
            waited++;
            if (waited > WAIT_LIMIT) begin
                unknown_outputs++;
                $display("FAIL %s: no pass within %0d periods of release", name, WAIT_LIMIT);
                return;
            end
        end
        compare(expected_outputs[0], {name, ": pass 1, period 0"});
        for (int k = 1; k < expected_outputs.size(); k++) begin
            @(negedge clk);
            compare(expected_outputs[k], $sformatf("%s: pass 1, period %0d", name, k));
        end
    endtask

    task automatic follow_periods(input string name, input int periods);
        for (int k = 0; k < periods; k++) begin
            @(negedge clk);
            compare(expected_outputs[k], $sformatf("%s: pass 2, period %0d", name, k));
        end
    endtask

    task automatic follow_passes(input string name);
        follow_first_pass(name);
        follow_periods(name, expected_outputs.size());
    endtask

    task automatic set_pins(input bit mode_value);
        mode = mode_value;
        en   = 8'b0010_0111;
        code = '0;
        code[1] = 130;
        code[2] = 130;
        code[5] = 200;
        expect_pass(mode, en, code);
    endtask

    // ---------------------------------------------------------------------------
    // Cases
    // ---------------------------------------------------------------------------

    function automatic int find_label(input int label, input bit last);
        int found;
        found = -1;
        foreach (expected_labels[k])
            if (expected_labels[k] == label && (found < 0 || last)) found = k;
        return found;
    endfunction

    // RST_N asserted inside the given period of the second pass, at an offset
    // from the rising edge that opens it
    task automatic reset_in_period(input string name, input int period, input real offset);
        assert_reset({name, ": start"});
        hold_reset({name, ": start"});
        release_reset(-PERIOD / 4);
        follow_first_pass(name);
        follow_periods(name, period);
        #(PERIOD / 2 + offset);
        assert_reset(name);
        hold_reset(name);
        release_reset(-PERIOD / 4);
        follow_passes({name, ", after"});
    endtask

    string  label_names [6] = '{"ENDED", "RESET", "RUN", "DWELL_FIRST", "DWELL_SECOND", "GAP"};
    string  mode_names  [2] = '{"fast", "precise"};
    real    offsets     [3] = '{1.0, 500.0, 998.0};
    real    releases    [5] = '{-1.0, -0.001, 0.0, 0.001, 1.0};
    int     period;
    string  name;

    initial begin
        // Power-up: RST_N and pins unknown while the clock runs
        #(PERIOD * 2.3);
        assert_reset("power-up");
        hold_reset("power-up, pins unknown");
        set_pins(1'b0);
        hold_reset("power-up");
        release_reset(-PERIOD / 4);
        follow_passes("power-up");

        // RST_N asserted in every kind of period
        for (int m = 0; m < 2; m++) begin
            set_pins(m[0]);
            for (int label = LABEL_ENDED; label <= LABEL_GAP; label++)
                for (int last = 0; last < 2; last++) begin
                    if (last && label != LABEL_RUN) continue;
                    period = find_label(label, last[0]);
                    if (period < 0) begin
                        unknown_outputs++;
                        $display("FAIL %s pass has no %s period", mode_names[m], label_names[label]);
                        continue;
                    end
                    foreach (offsets[i]) begin
                        name = $sformatf("%s, reset in %s period %0d at %.0f ns", mode_names[m],
                                         label_names[label], period, offsets[i]);
                        reset_in_period(name, period, offsets[i]);
                    end
                end
        end

        // RST_N released near a rising edge
        for (int m = 0; m < 2; m++) begin
            set_pins(m[0]);
            foreach (releases[i]) begin
                name = $sformatf("%s, release at %.3f ns from an edge", mode_names[m], releases[i]);
                assert_reset(name);
                hold_reset(name);
                release_reset(releases[i]);
                follow_passes(name);
            end
        end

        // Released with no channel enabled: each pass ends after its reset,
        // and an EN written during a DONE period is read at its end
        en = '0;
        expect_pass(mode, en, code);
        assert_reset("EN = 0");
        hold_reset("EN = 0");
        release_reset(-PERIOD / 4);
        follow_passes("EN = 0");
        set_pins(1'b0);
        follow_periods("EN written after EN = 0", expected_outputs.size());

        $display("%0d checks", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #(PERIOD * 100000);
        $fatal(1, "time-out");
    end

endmodule
