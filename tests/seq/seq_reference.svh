// ---------------------------------------------------------------------------
// seq_reference.svh     Expected sequencer periods of one pass
// ---------------------------------------------------------------------------

// Included inside a testbench module. The pass is built from the rules of the
// sequencer, not from its RTL, so that a slip in the RTL shows as a mismatch.

localparam int REFERENCE_CHANNELS = 8;
localparam int REFERENCE_COARSE   = 64;
localparam int REFERENCE_TOP      = 4095;

// Period labels, named after the sequencer state that drives the period
localparam int LABEL_ENDED        = 0;
localparam int LABEL_RESET        = 1;
localparam int LABEL_RUN          = 2;
localparam int LABEL_DWELL_FIRST  = 3;
localparam int LABEL_DWELL_SECOND = 4;
localparam int LABEL_GAP          = 5;

// Output bits {done, sel[7:0], rst, coarse, fine}
localparam logic [11:0] OUT_FINE   = 12'h001;
localparam logic [11:0] OUT_COARSE = 12'h002;
localparam logic [11:0] OUT_RST    = 12'h004;
localparam logic [11:0] OUT_DONE   = 12'h800;

logic [11:0] expected_outputs [$];
int          expected_labels  [$];

function automatic logic [11:0] select_bits(input int channel);
    return 12'(1 << (channel + 3));
endfunction

task automatic expect_period(input logic [11:0] outputs, input int label);
    expected_outputs.push_back(outputs);
    expected_labels.push_back(label);
endtask

// From the reset period to the DONE period
task automatic expect_pass(input bit                                         precise,
                           input logic [REFERENCE_CHANNELS-1:0]              enabled,
                           input logic [REFERENCE_CHANNELS-1:0][11:0]        codes);
    int                              count;
    int                              hit;
    int                              target;
    logic [REFERENCE_CHANNELS-1:0]   pending;

    expected_outputs.delete();
    expected_labels.delete();
    count   = 0;
    pending = enabled;
    expect_period(OUT_RST, LABEL_RESET);

    while (pending != 0) begin
        hit    = -1;
        target = REFERENCE_TOP + 1;
        for (int i = 0; i < REFERENCE_CHANNELS; i++)
            if (pending[i]) begin
                if (codes[i] == count && hit < 0) hit = i;
                if (codes[i] < target) target = codes[i];
            end

        if (hit >= 0) begin
            pending[hit] = 1'b0;
            expect_period(select_bits(hit), LABEL_DWELL_FIRST);
            expect_period(select_bits(hit), LABEL_DWELL_SECOND);
            if (pending == 0) expect_period(OUT_DONE, LABEL_ENDED);
            else              expect_period('0, LABEL_GAP);
        end else if (!precise && target - count >= REFERENCE_COARSE) begin
            expect_period(OUT_COARSE, LABEL_RUN);
            count += REFERENCE_COARSE;
        end else begin
            expect_period(OUT_FINE, LABEL_RUN);
            count += 1;
        end
    end

    if (enabled == 0) expect_period(OUT_DONE, LABEL_ENDED);
endtask
