// aitsinc phase sequencer

`timescale 1ps / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    output logic [7:0] integrate,
    output logic       share_a,
    output logic       share_b,
    output logic       reset_a,
    output logic       reset_b,
    output logic       adc_sample,
    output logic       adc_clear,
    output logic       cmfb_1,
    output logic       cmfb_2
);

    // Frame counter; held at the last clock of a frame during reset so that
    // the first state after release is clock 0.
    logic [4:0] count;
    logic [4:0] next_count;

    assign next_count = count + 5'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) count <= 5'd31;
        else        count <= next_count;
    end

    // Decode the phases of the coming clock. The drivers take every window edge from cmfb_1,
    // so that the routed outputs' skew cannot unbalance the two group boundaries, which are both
    // its rising edge. integrate[k] only selects window k, from the middle of window k - 1 to
    // the middle of window k + 1.
    logic [7:0] next_int;
    logic       next_share_a, next_share_b, next_reset_a, next_reset_b;
    logic       next_adc_sample, next_adc_clear, next_cmfb_1, next_cmfb_2;

    always_comb
        for (int bank = 0; bank < 8; bank++)
            next_int[bank] = 5'(next_count - 5'(4 * bank) + 5'd2) < 5'd8;

    assign next_share_a    = next_count >= 5'd17 && next_count <= 5'd23;
    assign next_share_b    = next_count >= 5'd1  && next_count <= 5'd7;
    assign next_reset_a    = next_count >= 5'd25 && next_count <= 5'd29;
    assign next_reset_b    = next_count >= 5'd9  && next_count <= 5'd13;
    assign next_adc_sample = (next_count >= 5'd18 && next_count <= 5'd22)
                          || (next_count >= 5'd2  && next_count <= 5'd6);
    assign next_adc_clear  = next_count == 5'd15 || next_count == 5'd16
                          || next_count == 5'd31 || next_count == 5'd0;
    assign next_cmfb_1     = !next_count[2];
    assign next_cmfb_2     = next_count[2];

    // Group B integrates nothing in the first frame after release, so its share and
    // its ADC sample are left out until group B first integrates, at clock 16. The
    // first sample the ADC is given is then group A's, of the four windows after release.
    logic primed;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                   primed <= 1'b0;
        else if (next_count == 5'd16) primed <= 1'b1;
    end

    // Register the phases. Reset holds bank 0 integrating and every bank in reset, and
    // both shares closed, so that the share bus is held at vcm through the banks' reset
    // switches rather than floating to a rail before the first share after release.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrate  <= 8'b0000_0001;
            share_a    <= 1'b1;
            share_b    <= 1'b1;
            reset_a    <= 1'b1;
            reset_b    <= 1'b1;
            adc_sample <= 1'b0;
            adc_clear  <= 1'b1;
            cmfb_1     <= 1'b1;
            cmfb_2     <= 1'b0;
        end else begin
            integrate  <= next_int;
            share_a    <= next_share_a;
            share_b    <= next_share_b && primed;
            reset_a    <= next_reset_a;
            reset_b    <= next_reset_b;
            adc_sample <= next_adc_sample && primed;
            adc_clear  <= next_adc_clear;
            cmfb_1     <= next_cmfb_1;
            cmfb_2     <= next_cmfb_2;
        end
    end

endmodule
